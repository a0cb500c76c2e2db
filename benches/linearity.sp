linearity: channel output and AOUT against electrode steps of rising amplitude, both signs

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
* the power-up flag as after the first settle, a state that an operating point cannot tell apart
.nodeset v(xbias.f)=0
xamp vdda 0 in vcm vg vbn vbp vbnc vbpc setn setp out out rf_amp

* three more channels' M1 gate area on VG, so the loop carries four channels
xm1b vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1c vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1d vcm vg vcm vcm sg13_hv_pmos w=1u l=40u

* selected follower, column wire, buffer and the ADC's sample capacitor
xfollow vdda vddd 0 out vddd vbn vbp col rf_follow
ccol col 0 1p
xbuf vdda 0 vbn vbp col aout rf_buf
rsample aout samp 100
csample samp 0 10p

.nodeset v(xamp.inn)=2.4 v(out)=2.4
* inner nodes of M1, which the operating point otherwise loses at 0 C
.nodeset v(xamp.m1_1)=2.4 v(xamp.m1_2)=2.4 v(xamp.m1_3)=2.4 v(xamp.m1_4)=2.4 v(xamp.m1_5)=2.4 v(xamp.m1_6)=2.4 v(xamp.m1_7)=2.4 v(xamp.m1_8)=2.4 v(xamp.m1_9)=2.4 v(xamp.m1_10)=2.4 v(xamp.m1_11)=2.4 v(xamp.m1_12)=2.4 v(xamp.m1_13)=2.4 v(xamp.m1_14)=2.4 v(xamp.m1_15)=2.4 v(xamp.m1_16)=2.4 v(xamp.m1_17)=2.4 v(xamp.m1_18)=2.4 v(xamp.m1_19)=2.4

.control
* A failed operating point must stop the run rather than fall back to a transient one.
optran 1 1 1 0 0 0
* IN hangs on the electrode's 1 Gohm only, so a current error of the default 1 pA would move it
* by a millivolt, which is 200 mV at OUT.
option trtol=1 abstol=1e-14
save v(out) v(samp)

* Vectors made before the first run belong to the constants' plot, which every later plot sees.
* Each step is read 1 ms after it starts. The first run has no step, and its drift (M1 and the
* operating point) is taken off every other run. Gains are compared with that of a 0.5 mV step,
* so the high-pass droop (about 0.2 % in 1 ms) drops out.
* A negative value in compose needs its parentheses, or it is read as a subtraction.
compose steps values 0 0.5m 2m 4m 5m 6m 6.5m 7m 7.5m 8m 9m 10m 11m 12m (-0.1m) (-0.2m) (-0.3m) (-0.4m) (-0.5m) (-0.75m)
let count = length(steps)
let out_swing_v = vector(count)*0
let aout_swing_v = vector(count)*0
let out_gain = vector(count)*0
let aout_gain = vector(count)*0

let index = 0
while index < count
  let amplitude = steps[index]
  alterparam step = $&amplitude
  reset
  tran 0.5u $&tstop 0 5u
  meas tran out_before find v(out) at=$&tstep
  meas tran out_after find v(out) at=$&tread
  meas tran aout_before find v(samp) at=$&tstep
  meas tran aout_after find v(samp) at=$&tread
  let const.out_swing_v[index] = out_after - out_before - const.out_swing_v[0]
  let const.aout_swing_v[index] = aout_after - aout_before - const.aout_swing_v[0]
  if index > 0
    let const.out_gain[index] = const.out_swing_v[index]/steps[index]
    let const.aout_gain[index] = const.aout_swing_v[index]/steps[index]
  end
  let index = index + 1
end

setplot const
let out_error_pct = 100*(out_gain/out_gain[1] - 1)
let out_error_pct[0] = 0
let aout_error_pct = 100*(aout_gain/aout_gain[1] - 1)
let aout_error_pct[0] = 0
let gain_small = -out_gain[1]
let aout_gain_small = -aout_gain[1]
let drift_mv = 1000*out_swing_v[0]
echo "gain_small = $&gain_small"
echo "aout_gain_small = $&aout_gain_small"
echo "drift_mv = $&drift_mv"
set width = 160
print steps out_swing_v out_error_pct aout_swing_v aout_error_pct > linearity.txt

* largest step of each sign within 1 % of the small-step gain, at OUT and at AOUT, interpolated
* between steps
let which = 0
while which < 2
  if which = 0
    let error = out_error_pct
  else
    let error = aout_error_pct
  end
  let down_step_mv = 0
  let previous = 1
  let index = 2
  let open = 1
  while index < count
    if steps[index] > 0 and open > 0
      if abs(error[index]) > 1
        let fraction = (1 - abs(error[previous]))/(abs(error[index]) - abs(error[previous]))
        let down_step_mv = 1000*(steps[previous] + fraction*(steps[index] - steps[previous]))
        let open = 0
      end
      let previous = index
    end
    let index = index + 1
  end
  let up_step_mv = 0
  let previous = 0
  let index = 2
  let open = 1
  while index < count
    if steps[index] < 0 and open > 0
      if abs(error[index]) > 1
        let fraction = (1 - abs(error[previous]))/(abs(error[index]) - abs(error[previous]))
        let up_step_mv = -1000*(steps[previous] + fraction*(steps[index] - steps[previous]))
        let open = 0
      end
      let previous = index
    end
    let index = index + 1
  end
  if which = 0
    let out_down_step_mv = down_step_mv
    let out_up_step_mv = up_step_mv
  else
    let aout_down_step_mv = down_step_mv
    let aout_up_step_mv = up_step_mv
  end
  let which = which + 1
end

if out_down_step_mv > 0
  let out_down_swing_v = gain_small*out_down_step_mv/1000
  echo "out_down_step_mv = $&out_down_step_mv"
  echo "out_down_swing_v = $&out_down_swing_v"
else
  echo "error: no downward step reached 1 % gain error at OUT"
end
if aout_down_step_mv > 0
  let aout_down_swing_v = aout_gain_small*aout_down_step_mv/1000
  echo "aout_down_step_mv = $&aout_down_step_mv"
  echo "aout_down_swing_v = $&aout_down_swing_v"
else
  echo "error: no downward step reached 1 % gain error at AOUT"
end
if out_up_step_mv > 0
  let out_up_swing_v = gain_small*out_up_step_mv/1000
  echo "out_up_step_mv = $&out_up_step_mv"
  echo "out_up_swing_v = $&out_up_swing_v"
else
  echo "error: no upward step reached 1 % gain error at OUT"
end
if aout_up_step_mv > 0
  echo "aout_up_step_mv = $&aout_up_step_mv"
else
  echo "error: no upward step reached 1 % gain error at AOUT"
end
.endc

.end
