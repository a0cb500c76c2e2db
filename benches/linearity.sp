linearity: channel output against electrode steps of rising amplitude, both signs

.param step = 0.1m
.param tstep = 0.2m
.param tramp = 0.1m
.param tread = {tstep + 1m}
.param tstop = {tstep + 1.05m}
.csparam tstep = {tstep}
.csparam tread = {tread}
.csparam tstop = {tstop}

* supplies, common mode, ptat currents
vdd vdda 0 {vdd}
vddd vddd 0 {vddd}
vsettle settledrive 0 0
rsettle settledrive settle 1k
vcm vcm 0 2.4
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 vg 0 i=30p*(temper+273.15)/310.15

* electrode, stepped over 0.1 ms
.subckt electrode tissue site
rseries tissue mid 10k
cdl mid site 1.5n
rleak mid site 1g
.ends
vsig tissue vcm dc 0 pwl(0 0 {tstep} 0 {tstep+tramp} {step})
xelectrode tissue in electrode

* pacing source
* Its edges hold the timestep under 0.5 us while OUT moves, where M1's first units turn on as
* OUT rises above VCM.
vpace pace 0 pulse(0 1 {tstep} 0.25u 0.25u 0.25u 1u 400)
rpace pace 0 1meg

* bias loop and one channel
xbias vdda vddd 0 ir vcm settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias
xamp vdda 0 in vcm vg vbn vbp vbnc vbpc setn setp out out rf_amp

* three more channels' M1 gate area on VG, so the loop carries four channels
xm1b vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1c vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1d vcm vg vcm vcm sg13_hv_pmos w=1u l=40u

* next stage, deselected, column held by another channel
xfollow vdda vddd 0 out 0 vbn vbp col rf_follow
vcol col 0 1.9

.nodeset v(xamp.inn)=2.4 v(out)=2.4
* inner nodes of M1, which the operating point otherwise loses at 0 C
.nodeset v(xamp.m1_1)=2.4 v(xamp.m1_2)=2.4 v(xamp.m1_3)=2.4 v(xamp.m1_4)=2.4 v(xamp.m1_5)=2.4 v(xamp.m1_6)=2.4 v(xamp.m1_7)=2.4 v(xamp.m1_8)=2.4 v(xamp.m1_9)=2.4 v(xamp.m1_10)=2.4 v(xamp.m1_11)=2.4 v(xamp.m1_12)=2.4 v(xamp.m1_13)=2.4 v(xamp.m1_14)=2.4 v(xamp.m1_15)=2.4 v(xamp.m1_16)=2.4 v(xamp.m1_17)=2.4 v(xamp.m1_18)=2.4 v(xamp.m1_19)=2.4

.control
* A failed operating point must stop the run rather than fall back to a transient one.
optran 1 1 1 0 0 0
* IN hangs on the electrode's 1 Gohm only, so a current error of the default 1 pA would move it
* by a millivolt, which is 200 mV at OUT.
option trtol=1 abstol=1e-14
save v(out)

* Vectors made before the first run belong to the constants' plot, which every later plot sees.
* Each step is read 1 ms after it starts. The first run has no step, and its drift (M1 and the
* operating point) is taken off every other run. Gains are compared with that of a 0.5 mV step,
* so the high-pass droop (about 0.2 % in 1 ms) drops out.
* A negative value in compose needs its parentheses, or it is read as a subtraction.
compose steps values 0 0.5m 2m 4m 6m 7m 7.25m 7.5m 7.75m 8m 8.5m 9m (-0.1m) (-0.2m) (-0.3m) (-0.4m) (-0.5m) (-0.75m) (-1m)
let count = length(steps)
let swing_v = vector(count)*0
let gain = vector(count)*0

let index = 0
while index < count
  let amplitude = steps[index]
  alterparam step = $&amplitude
  reset
  tran 0.5u $&tstop 0 5u
  meas tran out_before find v(out) at=$&tstep
  meas tran out_after find v(out) at=$&tread
  let const.swing_v[index] = out_after - out_before - const.swing_v[0]
  if index > 0
    let const.gain[index] = const.swing_v[index]/steps[index]
  end
  let index = index + 1
end

setplot const
let error_pct = 100*(gain/gain[1] - 1)
let error_pct[0] = 0
let gain_small = -gain[1]
let drift_mv = 1000*swing_v[0]
echo "gain_small = $&gain_small"
echo "drift_mv = $&drift_mv"
set width = 120
print steps swing_v error_pct > linearity.txt

* largest step of each sign within 1 % of the small-step gain, interpolated between steps
let down_swing_v = 0
let previous = 1
let index = 2
let open = 1
while index < count
  if steps[index] > 0 and open > 0
    if abs(error_pct[index]) > 1
      let fraction = (1 - abs(error_pct[previous]))/(abs(error_pct[index]) - abs(error_pct[previous]))
      let down_step_mv = 1000*(steps[previous] + fraction*(steps[index] - steps[previous]))
      let down_swing_v = gain_small*down_step_mv/1000
      let open = 0
    end
    let previous = index
  end
  let index = index + 1
end
let up_swing_v = 0
let previous = 0
let index = 2
let open = 1
while index < count
  if steps[index] < 0 and open > 0
    if abs(error_pct[index]) > 1
      let fraction = (1 - abs(error_pct[previous]))/(abs(error_pct[index]) - abs(error_pct[previous]))
      let up_step_mv = -1000*(steps[previous] + fraction*(steps[index] - steps[previous]))
      let up_swing_v = gain_small*up_step_mv/1000
      let open = 0
    end
    let previous = index
  end
  let index = index + 1
end
if down_swing_v > 0
  echo "down_step_mv = $&down_step_mv"
  echo "down_swing_v = $&down_swing_v"
else
  echo "error: no downward step reached 1 % gain error"
end
if up_swing_v > 0
  echo "up_step_mv = $&up_step_mv"
  echo "up_swing_v = $&up_swing_v"
else
  echo "error: no upward step reached 1 % gain error"
end
.endc

.end
