overload_settle: +/-10 mV input step that drives OUT to its limit, then a SETTLE pulse 10 ms later

.param step = 10m
.param tstep = 1m
.param tdelay = 10m
.param tpulse = 20m
.param tstop = 0.42
.param window = 0.2
.csparam tstep = {tstep}
.csparam tpulse_on = {tstep+tdelay}
.csparam tsettle = {tstep+tdelay+tpulse}
.csparam tstop = {tstop}
.csparam window = {window}

* node 0 is VCM, as in chan_start
vcm 0 vss dc 2.4

* supplies and ptat currents
vdd vdda vss {vdd}
vddd vddd vss {vddd}
vsettle settledrive vss dc 0 pwl(0 0 {tstep+tdelay} 0 {tstep+tdelay+2n} {vddd} {tstep+tdelay+tpulse} {vddd} {tstep+tdelay+tpulse+2n} 0)
rsettle settledrive settle 1k
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 vg vss i=30p*(temper+273.15)/310.15

* input driven by a stiff source, stepped 1 ms in
vsig in 0 dc 0 pwl(0 0 {tstep} 0 {tstep+1u} {step})

* pacing source
* Its edges hold the timestep under 0.5 us for 2 ms after the step, where the first M1 units
* turn on as OUT moves.
vpace pace vss pulse(0 1 {tstep} 0.25u 0.25u 0.25u 1u 2000)
rpace pace vss 1meg

* bias loop and one channel
xbias vdda vddd vss ir 0 settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias
* the power-up flag as after the first settle, a state that an operating point cannot tell apart
.nodeset v(xbias.f)=-2.4
xamp vdda vss in 0 vg vbn vbp vbnc vbpc setn setp out out rf_amp

* the other three channels' M1 chains on VG and settle switches on SETN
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
xchain2 0 vg 0 0 m1_chain
xchain3 0 vg 0 0 m1_chain
xchain4 0 vg 0 0 m1_chain
xsw2 0 setn 0 0 sg13_hv_pmos w=0.3u l=0.4u
xswi2 0 setn 0 0 sg13_hv_pmos w=0.3u l=0.4u
xsw3 0 setn 0 0 sg13_hv_pmos w=0.3u l=0.4u
xswi3 0 setn 0 0 sg13_hv_pmos w=0.3u l=0.4u
xsw4 0 setn 0 0 sg13_hv_pmos w=0.3u l=0.4u
xswi4 0 setn 0 0 sg13_hv_pmos w=0.3u l=0.4u

* next stage, deselected, column held by another channel
xfollow vdda vddd vss out vss vbn vbp col rf_follow
vcol col vss 1.9

.nodeset v(xamp.inn)=0 v(out)=0
* inner nodes of M1, which the operating point otherwise loses at 0 C
.nodeset v(xamp.m1_1)=0 v(xamp.m1_2)=0 v(xamp.m1_3)=0 v(xamp.m1_4)=0 v(xamp.m1_5)=0 v(xamp.m1_6)=0 v(xamp.m1_7)=0 v(xamp.m1_8)=0 v(xamp.m1_9)=0 v(xamp.m1_10)=0 v(xamp.m1_11)=0 v(xamp.m1_12)=0 v(xamp.m1_13)=0 v(xamp.m1_14)=0 v(xamp.m1_15)=0 v(xamp.m1_16)=0 v(xamp.m1_17)=0 v(xamp.m1_18)=0 v(xamp.m1_19)=0

.control
* A failed operating point must stop the run rather than fall back to a transient one.
optran 1 1 1 0 0 0
* The 50 us step limit carries the transient through the switches' cut-off, where longer steps
* stopped it with a timestep too small.
option trtol=1 abstol=1e-14
save v(out) v(xamp.inn) v(setn)

op
let out_rest = v(out)

* Each case prints the hold of the switches after SETTLE falls, OUT's excursion before the
* pulse, and the largest |OUT - INN| over the window after the switches open.

* +10 mV, OUT driven down
tran 10u $&tstop 0 50u
let offset = v(out) - v(xamp.inn)
meas tran up_excursion find v(out) at=$&tpulse_on
let up_excursion_v = up_excursion - op1.out_rest
meas tran topen when v(setn)=0 rise=1 from=$&tsettle
let up_hold_ms = 1000*(topen - tsettle)
echo "up_excursion_v = $&up_excursion_v"
echo "up_hold_ms = $&up_hold_ms"
let tend = topen + window
if tend le tstop
  let after = (time ge topen) and (time le tend)
  let up_mv = 1000*vecmax(after*abs(offset))
  echo "up_mv = $&up_mv"
end

* -10 mV, OUT driven up
alterparam step = -10m
reset
tran 10u $&tstop 0 50u
let offset = v(out) - v(xamp.inn)
meas tran down_excursion find v(out) at=$&tpulse_on
let down_excursion_v = down_excursion - op1.out_rest
meas tran topen when v(setn)=0 rise=1 from=$&tsettle
let down_hold_ms = 1000*(topen - tsettle)
echo "down_excursion_v = $&down_excursion_v"
echo "down_hold_ms = $&down_hold_ms"
let tend = topen + window
if tend le tstop
  let after = (time ge topen) and (time le tend)
  let down_mv = 1000*vecmax(after*abs(offset))
  echo "down_mv = $&down_mv"
end

* the worse of the two steps
if tran1.up_mv > tran2.down_mv
  let delta_mv = tran1.up_mv
else
  let delta_mv = tran2.down_mv
end
echo "delta_mv = $&delta_mv"
.endc

.end
