pullback: M1 pulling OUT back after it is held 0.3 V above VCM

.param tstop = 3
.csparam tstop = {tstop}

* supplies, common mode, ptat currents
vdd vdda 0 {vdd}
vddd vddd 0 {vddd}
vsettle settledrive 0 0
rsettle settledrive settle 1k
vcm vcm 0 2.4
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 vg 0 i=30p*(temper+273.15)/310.15

* input held at VCM
* The electrode is left out, because its 1 Gohm leak with 1.5 nF takes seconds of its own.
vsig in vcm dc 0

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

* OUT held 0.3 V above VCM through the operating point and released at t = 0
* A switch on OUT does not do this. The OTA puts C3's charge back on release, and while OUT is
* held M1 pours nanoamperes into INN, so OUT ends below INN.
.ic v(out)=2.7 v(xamp.inn)=2.4

.nodeset v(xamp.inn)=2.4
* inner nodes of M1, which the operating point otherwise loses at 0 C
.nodeset v(xamp.m1_1)=2.4 v(xamp.m1_2)=2.4 v(xamp.m1_3)=2.4 v(xamp.m1_4)=2.4 v(xamp.m1_5)=2.4 v(xamp.m1_6)=2.4 v(xamp.m1_7)=2.4 v(xamp.m1_8)=2.4 v(xamp.m1_9)=2.4 v(xamp.m1_10)=2.4 v(xamp.m1_11)=2.4 v(xamp.m1_12)=2.4 v(xamp.m1_13)=2.4 v(xamp.m1_14)=2.4 v(xamp.m1_15)=2.4 v(xamp.m1_16)=2.4 v(xamp.m1_17)=2.4 v(xamp.m1_18)=2.4 v(xamp.m1_19)=2.4

.control
* A failed operating point must stop the run rather than fall back to a transient one.
optran 1 1 1 0 0 0
option trtol=1

save v(out) v(xamp.inn)
tran 1u $&tstop 0 5m
let offset = v(out) - v(xamp.inn)
let offset_release_mv = 1000*offset[0]
echo "offset_release_mv = $&offset_release_mv"

* time after release for OUT - INN to fall to 50 mV and to 10 mV
let late = (offset gt 50m)
let last_50 = vecmax(late*time)
if last_50 < tstop - 1m
  let fall_50mv_ms = 1000*last_50
  echo "fall_50mv_ms = $&fall_50mv_ms"
end
let late = (offset gt 10m)
let last_10 = vecmax(late*time)
if last_10 < tstop - 1m
  let fall_10mv_ms = 1000*last_10
  echo "fall_10mv_ms = $&fall_10mv_ms"
end
meas tran offset_end find offset at=$&tstop
let offset_end_mv = 1000*offset_end
echo "offset_end_mv = $&offset_end_mv"
.endc

.end
