bias_start: start-up of the gate-bias loop on a supply ramp

* supply and common mode ramp together in 100 us; the ptat currents follow the supply
vdd vdda 0 dc {vdd} pwl(0 0 10u 0 110u {vdd})
vddd vddd 0 {vddd}
vsettle settledrive 0 0
rsettle settledrive settle 1k
vcm vcm 0 dc 2.4 pwl(0 0 10u 0 110u 2.4)
bir vdda ir i=0.5u*(temper+273.15)/310.15*v(vdda)/{vdd}
bi1 vg 0 i=30p*(temper+273.15)/310.15*v(vdda)/{vdd}

* bias loop with four channels' M1 gate area on VG
xbias vdda vddd 0 ir vcm settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias
xm1a vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1b vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1c vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1d vcm vg vcm vcm sg13_hv_pmos w=1u l=40u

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
