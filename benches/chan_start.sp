chan_start: channel start from zero supplies with SETTLE held high, then released

.param tlogic = 110u
.param tanalog = 1.01m
.param trelease = 10m
.param tread = 30m
.param tstop = 0.1
.csparam tanalog = {tanalog}
.csparam trelease = {trelease}
.csparam tread = {tread}
.csparam tstop = {tstop}

* supplies, common mode and ptat currents from zero
* The logic supply and SETTLE come up first. With VDDD rising over the analog ramp, the level
* shifter's latch flipped at 0.4 to 0.5 V of VDDD and ngspice stopped with a timestep too small.
vdd vdda 0 dc {vdd} pwl(0 0 10u 0 {tanalog} {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 10u 0 {tlogic} {vddd})
vsettle settledrive 0 dc 0 pwl(0 0 10u 0 {tlogic} {vddd} {trelease} {vddd} {trelease+2n} 0)
rsettle settledrive settle 1k
vcm vcm 0 dc 2.4 pwl(0 0 10u 0 {tanalog} 2.4)
bir vdda ir i=0.5u*(temper+273.15)/310.15*v(vdda)/{vdd}
bi1 vg 0 i=30p*(temper+273.15)/310.15*v(vdda)/{vdd}
btemp kelvin 0 v=temper+273.15

* pacing source
* Its edges hold the timestep under 0.25 us through the analog ramp. With longer steps the
* transient stopped with a timestep too small at ff_hot and 37 C.
vpace pace 0 pulse(0 1 10u 0.1u 0.1u 0.15u 0.5u 2400)
rpace pace 0 1meg

* replica of the settle switch, off, with OUT at 1.05 V
xleak leakfb vdda leakinn vcm sg13_hv_pmos w=0.73u l=0.4u
vleakfb leakfb 0 dc 1.05 pwl(0 0 10u 0 {tanalog} 1.05)
vleak leakinn vcm 0

* input held at VCM
* The electrode is left out. Its 1 Gohm leak with 1.5 nF takes seconds of its own, and an error
* near reltol at that node shows 200 times larger at OUT.
vsig in vcm dc 0

* bias loop and one channel
xbias vdda vddd 0 ir vcm settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias
xamp vdda 0 in vcm vg vbn vbp vbnc vbpc setn setp out out rf_amp

* three more channels' M1 gate area on VG, so the loop carries four channels
xm1b vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1c vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1d vcm vg vcm vcm sg13_hv_pmos w=1u l=40u

* next stage, deselected, column held by another channel
xfollow vdda vddd 0 out 0 vbn vbp col rf_follow
vcol col 0 dc 1.9 pwl(0 0 10u 0 {tanalog} 1.9)

.nodeset v(xamp.inn)=2.4 v(out)=2.4
* inner nodes of M1, which the operating point otherwise loses at 0 C
.nodeset v(xamp.m1_1)=2.4 v(xamp.m1_2)=2.4 v(xamp.m1_3)=2.4 v(xamp.m1_4)=2.4 v(xamp.m1_5)=2.4 v(xamp.m1_6)=2.4 v(xamp.m1_7)=2.4 v(xamp.m1_8)=2.4 v(xamp.m1_9)=2.4 v(xamp.m1_10)=2.4 v(xamp.m1_11)=2.4 v(xamp.m1_12)=2.4 v(xamp.m1_13)=2.4 v(xamp.m1_14)=2.4 v(xamp.m1_15)=2.4 v(xamp.m1_16)=2.4 v(xamp.m1_17)=2.4 v(xamp.m1_18)=2.4 v(xamp.m1_19)=2.4

.control
* A failed operating point must stop the run rather than fall back to a transient one.
optran 1 1 1 0 0 0

* off-state leakage of the settle switch into INN, at full supply with SETTLE low
* A kit device of XSW's size is biased as XSW is with OUT at the bottom of its range. Its
* junction on INN has no bias, so what reaches INN is its drain-source conductance, which is
* taken against M1's own (IF0/VT, IF0 from the bias loop's operating point).
op
let vt = 1.380649e-23*v(kelvin)/1.602176634e-19
let i1_bench = 30p*v(kelvin)/310.15
let if0 = i1_bench*exp(-(v(s2) - v(xbias.n))/vt)/400
let switch_leak_fa = 1e15*abs(i(vleak))
let switch_g_pct = 100*abs(i(vleak))/(v(vcm) - v(leakfb))/(if0/vt)
echo "switch_leak_fa = $&switch_leak_fa"
echo "switch_g_pct = $&switch_g_pct"

* start from zero supplies, the operating point at t = 0 has every supply at zero
* trtol=1 because the default stopped the analog ramp with a timestep too small at tt.
option trtol=1
save v(out) v(xamp.inn)
tran 10u $&tstop 0 1m
let offset = v(out) - v(xamp.inn)

* channel settled while SETTLE is high
let late = (time gt tanalog) and (time lt trelease) and (abs(offset) gt 1m)
let start_settle_ms = 1000*(vecmax(late*time) - tanalog)
if start_settle_ms < 0
  let start_settle_ms = 0
end
echo "start_settle_ms = $&start_settle_ms"

* offset across M1 after the release
meas tran offset_before find offset at=$&trelease
meas tran offset_read find offset at=$&tread
let delta_mv = 1000*abs(offset_read)
let release_step_mv = 1000*(offset_read - offset_before)
echo "delta_mv = $&delta_mv"
echo "release_step_mv = $&release_step_mv"

* last time outside 1 mV, printed only when it falls inside the run
let late = (time gt trelease) and (abs(offset) gt 1m)
let last_out = vecmax(late*time)
if last_out < 0.98*time[length(time)-1]
  let settle_after_release_ms = 1000*(last_out - trelease)
  if last_out < trelease
    let settle_after_release_ms = 0
  end
  echo "settle_after_release_ms = $&settle_after_release_ms"
end
.endc

.end
