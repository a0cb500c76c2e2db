bias_start: start-up of the gate-bias loop on a supply ramp

* supply and common mode ramp together in 100 us; the ptat currents follow the supply
vdd vdda 0 dc {vdd} pwl(0 0 10u 0 110u {vdd})
vddd vddd 0 {vddd}
vsettle settledrive 0 0
rsettle settledrive settle 1k
vcm vcm 0 dc 2.4 pwl(0 0 10u 0 110u 2.4)
bir vdda ir i=0.5u*(temper+273.15)/310.15*v(vdda)/{vdd}
bi1 vg 0 i=30p*(temper+273.15)/310.15*v(vdda)/{vdd}

* bias loop with four channels' M1 chains on VG
xbias vdda vddd 0 ir vcm settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias
.subckt m1_chain fb vg inn vcm
xu01 fb vg n1 vcm sg13_hv_pmos w=1u l=2u
xu02 n1 vg n2 vcm sg13_hv_pmos w=1u l=2u
xu03 n2 vg n3 vcm sg13_hv_pmos w=1u l=2u
xu04 n3 vg n4 vcm sg13_hv_pmos w=1u l=2u
xu05 n4 vg n5 vcm sg13_hv_pmos w=1u l=2u
xu06 n5 vg n6 vcm sg13_hv_pmos w=1u l=2u
xu07 n6 vg n7 vcm sg13_hv_pmos w=1u l=2u
xu08 n7 vg n8 vcm sg13_hv_pmos w=1u l=2u
xu09 n8 vg n9 vcm sg13_hv_pmos w=1u l=2u
xu10 n9 vg n10 vcm sg13_hv_pmos w=1u l=2u
xu11 n10 vg n11 vcm sg13_hv_pmos w=1u l=2u
xu12 n11 vg n12 vcm sg13_hv_pmos w=1u l=2u
xu13 n12 vg n13 vcm sg13_hv_pmos w=1u l=2u
xu14 n13 vg n14 vcm sg13_hv_pmos w=1u l=2u
xu15 n14 vg n15 vcm sg13_hv_pmos w=1u l=2u
xu16 n15 vg n16 vcm sg13_hv_pmos w=1u l=2u
xu17 n16 vg n17 vcm sg13_hv_pmos w=1u l=2u
xu18 n17 vg n18 vcm sg13_hv_pmos w=1u l=2u
xu19 n18 vg n19 vcm sg13_hv_pmos w=1u l=2u
xu20 n19 vg inn vcm sg13_hv_pmos w=1u l=2u
.ends
xchain1 vcm vg vcm vcm m1_chain
xchain2 vcm vg vcm vcm m1_chain
xchain3 vcm vg vcm vcm m1_chain
xchain4 vcm vg vcm vcm m1_chain

* four channels' wire estimates on the shared lines
cwire_vg_channels vg 0 80f
cwire_s2_channels s2 0 80f

.control
optran 1 1 1 0 0 0

* settled gate line at full supply
op
let vg_final = v(vg)
echo "vg_final = $&vg_final"

tran 10u 200m
let vg_error = abs(v(vg) - op1.vg_final)
meas tran last_out when vg_error=1m cross=last
let settle_ms = 1000*(last_out - 10u)
echo "settle_ms = $&settle_ms"
.endc

.end
