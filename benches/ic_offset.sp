ic_offset: high-pass corner from an operating point started 5 mV off at OUT

.param start_offset = 0

* supplies, common mode, ptat currents
vdd vdda 0 {vdd}
vddd vddd 0 {vddd}
vsettle settledrive 0 0
rsettle settledrive settle 1k
vcm vcm 0 2.4
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 vg 0 i=30p*(temper+273.15)/310.15

* electrode
.subckt electrode tissue site
rseries tissue mid 10k
cdl mid site 1.5n
rleak mid site 1g
.ends
vsig tissue vcm dc 0 ac 1
xelectrode tissue in electrode

* bias loop and one channel
xbias vdda vddd 0 ir vcm settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias
* the power-up flag as after the first settle, a state that an operating point cannot tell apart
.nodeset v(xbias.f)=0
xamp vdda 0 in vcm vg vbn vbp vbnc vbpc setn setp out out rf_amp

* three more channels' M1 gate area on VG, so the loop carries four channels
xm1b vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1c vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1d vcm vg vcm vcm sg13_hv_pmos w=1u l=40u

* next stage, deselected, column held by another channel
xfollow vdda vddd 0 out 0 vbn vbp col rf_follow
vcol col 0 1.9

.nodeset v(xamp.inn)=2.4 v(out)={2.4+start_offset}
* inner nodes of M1, which the operating point otherwise loses at 0 C
.nodeset v(xamp.m1_1)=2.4 v(xamp.m1_2)=2.4 v(xamp.m1_3)=2.4 v(xamp.m1_4)=2.4 v(xamp.m1_5)=2.4 v(xamp.m1_6)=2.4 v(xamp.m1_7)=2.4 v(xamp.m1_8)=2.4 v(xamp.m1_9)=2.4 v(xamp.m1_10)=2.4 v(xamp.m1_11)=2.4 v(xamp.m1_12)=2.4 v(xamp.m1_13)=2.4 v(xamp.m1_14)=2.4 v(xamp.m1_15)=2.4 v(xamp.m1_16)=2.4 v(xamp.m1_17)=2.4 v(xamp.m1_18)=2.4 v(xamp.m1_19)=2.4

.control
* A failed operating point must stop the run rather than fall back to a transient one.
optran 1 1 1 0 0 0

* plain start
op
let delta_plain_mv = 1000*(v(out) - v(xamp.inn))
echo "delta_plain_mv = $&delta_plain_mv"
ac dec 50 1m 100
meas ac peak_plain max vdb(out)
let corner_plain = peak_plain - 3
meas ac hp_plain when vdb(out)=$&corner_plain rise=1
echo "hp_plain_hz = $&hp_plain"

* OUT started 5 mV above its plain value
alterparam start_offset = 5m
reset
op
let delta_mv = 1000*(v(out) - v(xamp.inn))
echo "delta_mv = $&delta_mv"
ac dec 50 1m 100
meas ac peak_db max vdb(out)
let corner_db = peak_db - 3
meas ac hp_hz when vdb(out)=$&corner_db rise=1
let hp_shift_pct = 100*(hp_hz - ac1.hp_plain)/ac1.hp_plain
echo "hp_shift_pct = $&hp_shift_pct"
.endc

.end
