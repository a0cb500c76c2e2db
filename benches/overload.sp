overload: channel recovery from a +/-10 mV electrode step, with and without a SETTLE pulse

.param step = 10m
.param pulse = 0
.param tstep = 1m
.param tpulse = 20m
.param tstop = 3
.csparam tstep = {tstep}
.csparam tstop = {tstop}
.csparam tslope = {tstop-0.5}

* supplies, common mode, ptat currents
vdd vdda 0 {vdd}
vddd vddd 0 {vddd}
vsettle settledrive 0 dc 0 pwl(0 0 {tstep+100u} 0 {tstep+100u+2n} {pulse*vddd} {tstep+100u+tpulse} {pulse*vddd} {tstep+100u+tpulse+2n} 0)
rsettle settledrive settle 1k
vcm vcm 0 2.4
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 vg 0 i=30p*(temper+273.15)/310.15

* electrode, stepped 1 ms in
.subckt electrode tissue site
rseries tissue mid 10k
cdl mid site 1.5n
rleak mid site 1g
.ends
vsig tissue vcm dc 0 pwl(0 0 {tstep} 0 {tstep+1u} {step})
xelectrode tissue in electrode

* pacing source
* Its edges hold the timestep under 0.5 us for 2 ms after the step. With longer steps the
* transient stopped with a timestep too small where the first M1 units turn on as OUT rises,
* and at ss_cold during the SETTLE pulse.
vpace pace 0 pulse(0 1 {tstep} 0.25u 0.25u 0.25u 1u 2000)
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
set wr_singlescale
set wr_vecnames

op
let out_rest = v(out)
echo "out_rest = $&out_rest"

* Each case prints its recovery to within 1 mV of rest where that falls inside the run.
* Otherwise it prints the slope over the last 0.5 s and the recovery time extrapolated
* along that slope (NAME_recover_s), which is a linear extrapolation and not simulated.

* -10 mV, OUT driven up
alterparam step = -10m
reset
tran 100u $&tstop 0 5m
let error = v(out) - op1.out_rest
wrdata overload_down.txt error
let last_out = vecmax((abs(error) gt 1m)*time)
if last_out < tstop - 1m
  let down_recover_ms = 1000*(last_out - tstep)
  echo "down_recover_ms = $&down_recover_ms"
else
  meas tran error_early find error at=$&tslope
  meas tran error_end find error at=$&tstop
  let down_slope_v_per_s = (error_end - error_early)/(tstop - tslope)
  let down_end_mv = 1000*error_end
  echo "down_slope_v_per_s = $&down_slope_v_per_s"
  echo "down_end_mv = $&down_end_mv"
  if error_end*down_slope_v_per_s < 0
    let down_recover_s = tstop - tstep + (abs(error_end) - 1m)/abs(down_slope_v_per_s)
    echo "down_recover_s = $&down_recover_s"
  end
end

* +10 mV, OUT driven down, recovering upward through IF0/C3
alterparam step = 10m
reset
tran 100u $&tstop 0 5m
let error = v(out) - op1.out_rest
wrdata overload_up.txt error
let last_out = vecmax((abs(error) gt 1m)*time)
if last_out < tstop - 1m
  let up_recover_ms = 1000*(last_out - tstep)
  echo "up_recover_ms = $&up_recover_ms"
else
  meas tran error_early find error at=$&tslope
  meas tran error_end find error at=$&tstop
  let up_slope_v_per_s = (error_end - error_early)/(tstop - tslope)
  let up_end_mv = 1000*error_end
  echo "up_slope_v_per_s = $&up_slope_v_per_s"
  echo "up_end_mv = $&up_end_mv"
  if error_end*up_slope_v_per_s < 0
    let up_recover_s = tstop - tstep + (abs(error_end) - 1m)/abs(up_slope_v_per_s)
    echo "up_recover_s = $&up_recover_s"
  end
end

* +10 mV with a SETTLE pulse 0.1 ms after the step
alterparam pulse = 1
reset
tran 100u $&tstop 0 5m
let error = v(out) - op1.out_rest
wrdata overload_up_settle.txt error
let last_out = vecmax((abs(error) gt 1m)*time)
if last_out < tstop - 1m
  let up_settle_recover_ms = 1000*(last_out - tstep)
  echo "up_settle_recover_ms = $&up_settle_recover_ms"
else
  meas tran error_early find error at=$&tslope
  meas tran error_end find error at=$&tstop
  let up_settle_slope_v_per_s = (error_end - error_early)/(tstop - tslope)
  let up_settle_end_mv = 1000*error_end
  echo "up_settle_slope_v_per_s = $&up_settle_slope_v_per_s"
  echo "up_settle_end_mv = $&up_settle_end_mv"
  if error_end*up_settle_slope_v_per_s < 0
    let up_settle_recover_s = tstop - tstep + (abs(error_end) - 1m)/abs(up_settle_slope_v_per_s)
    echo "up_settle_recover_s = $&up_settle_recover_s"
  end
end

* -10 mV with a SETTLE pulse
alterparam step = -10m
reset
tran 100u $&tstop 0 5m
let error = v(out) - op1.out_rest
wrdata overload_down_settle.txt error
let last_out = vecmax((abs(error) gt 1m)*time)
if last_out < tstop - 1m
  let down_settle_recover_ms = 1000*(last_out - tstep)
  echo "down_settle_recover_ms = $&down_settle_recover_ms"
else
  meas tran error_early find error at=$&tslope
  meas tran error_end find error at=$&tstop
  let down_settle_slope_v_per_s = (error_end - error_early)/(tstop - tslope)
  let down_settle_end_mv = 1000*error_end
  echo "down_settle_slope_v_per_s = $&down_settle_slope_v_per_s"
  echo "down_settle_end_mv = $&down_settle_end_mv"
  if error_end*down_settle_slope_v_per_s < 0
    let down_settle_recover_s = tstop - tstep + (abs(error_end) - 1m)/abs(down_settle_slope_v_per_s)
    echo "down_settle_recover_s = $&down_settle_recover_s"
  end
end
.endc

.end
