bias_start: start-up of the gate-bias loop on a supply ramp

* node 0 is VCM, as in chan_start
* Taken against ground, the operating point with four real chains failed at ss_cold.
vcm 0 vss dc 2.4 pwl(0 0 10u 0 110u 2.4)

* supply and common mode ramp together in 100 us; the ptat currents follow the supply
* SETTLE is high from VDDD's rise and falls 20 ms later, as the power-up rule asks, so the
* gate line settles after the sink on VG lets go.
.param trelease = 20m
vdd vdda vss dc {vdd} pwl(0 0 10u 0 110u {vdd})
vddd vddd vss {vddd}
vsettle settledrive vss dc 0 pwl(0 {vddd} {trelease} {vddd} {trelease+2n} 0)
rsettle settledrive settle 1k
bir vdda ir i=0.5u*(temper+273.15)/310.15*v(vdda,vss)/{vdd}
bi1 vg vss i=30p*(temper+273.15)/310.15*v(vdda,vss)/{vdd}

* bias loop with four channels' M1 chains on VG
xbias vdda vddd vss ir 0 settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias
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
xchain1 0 vg 0 0 m1_chain
xchain2 0 vg 0 0 m1_chain
xchain3 0 vg 0 0 m1_chain
xchain4 0 vg 0 0 m1_chain

* four channels' wire estimates on the shared lines
cwire_vg_channels vg vss 80f
cwire_s2_channels s2 vss 80f

* inner nodes of the chains, which the operating point otherwise loses at 0 C
.nodeset v(xchain1.n1)=0 v(xchain1.n2)=0 v(xchain1.n3)=0 v(xchain1.n4)=0 v(xchain1.n5)=0 v(xchain1.n6)=0 v(xchain1.n7)=0 v(xchain1.n8)=0 v(xchain1.n9)=0 v(xchain1.n10)=0 v(xchain1.n11)=0 v(xchain1.n12)=0 v(xchain1.n13)=0 v(xchain1.n14)=0 v(xchain1.n15)=0 v(xchain1.n16)=0 v(xchain1.n17)=0 v(xchain1.n18)=0 v(xchain1.n19)=0
.nodeset v(xchain2.n1)=0 v(xchain2.n2)=0 v(xchain2.n3)=0 v(xchain2.n4)=0 v(xchain2.n5)=0 v(xchain2.n6)=0 v(xchain2.n7)=0 v(xchain2.n8)=0 v(xchain2.n9)=0 v(xchain2.n10)=0 v(xchain2.n11)=0 v(xchain2.n12)=0 v(xchain2.n13)=0 v(xchain2.n14)=0 v(xchain2.n15)=0 v(xchain2.n16)=0 v(xchain2.n17)=0 v(xchain2.n18)=0 v(xchain2.n19)=0
.nodeset v(xchain3.n1)=0 v(xchain3.n2)=0 v(xchain3.n3)=0 v(xchain3.n4)=0 v(xchain3.n5)=0 v(xchain3.n6)=0 v(xchain3.n7)=0 v(xchain3.n8)=0 v(xchain3.n9)=0 v(xchain3.n10)=0 v(xchain3.n11)=0 v(xchain3.n12)=0 v(xchain3.n13)=0 v(xchain3.n14)=0 v(xchain3.n15)=0 v(xchain3.n16)=0 v(xchain3.n17)=0 v(xchain3.n18)=0 v(xchain3.n19)=0
.nodeset v(xchain4.n1)=0 v(xchain4.n2)=0 v(xchain4.n3)=0 v(xchain4.n4)=0 v(xchain4.n5)=0 v(xchain4.n6)=0 v(xchain4.n7)=0 v(xchain4.n8)=0 v(xchain4.n9)=0 v(xchain4.n10)=0 v(xchain4.n11)=0 v(xchain4.n12)=0 v(xchain4.n13)=0 v(xchain4.n14)=0 v(xchain4.n15)=0 v(xchain4.n16)=0 v(xchain4.n17)=0 v(xchain4.n18)=0 v(xchain4.n19)=0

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
