drift: electrode drift that moves the high-pass corner out of 0.1 to 1 Hz or saturates the channel

* A steady electrode drift r feeds C1*r into INN, which only M1 can carry to OUT. The bench
* injects that current into INN in each direction, sweeping it from rest, and reads OUT - INN.
* M1's conductance sets the corner, so the corner under drift is the one at rest scaled by the
* conductance that M1's fitted law gives.

* supplies, common mode, ptat currents
vdd vdda 0 {vdd}
vsettle settledrive 0 0
rsettle settledrive settle 1k
vddd vddd 0 {vddd}
vcm vcm 0 2.4
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 vg 0 i=30p*(temper+273.15)/310.15
btemp kelvin 0 v=temper+273.15

* electrode site held at VCM, and the drift current into INN
vsig in vcm dc 0 ac 0
* ngspice sweeps a femtoampere source past its stop value, so the sweep is in volts, 1 V a fA
vdrive drive 0 dc 0
ginj 0 injected drive 0 1f
vinj injected xamp.inn dc 0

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
.include cells/rf_follow.spice
xfollow vdda vddd 0 out 0 vbn vbp col rf_follow
vcol col 0 1.9

.nodeset v(xamp.inn)=2.4 v(out)=2.4
* inner nodes of M1, which the operating point otherwise loses at 0 C
.nodeset v(xamp.m1_1)=2.4 v(xamp.m1_2)=2.4 v(xamp.m1_3)=2.4 v(xamp.m1_4)=2.4 v(xamp.m1_5)=2.4 v(xamp.m1_6)=2.4 v(xamp.m1_7)=2.4 v(xamp.m1_8)=2.4 v(xamp.m1_9)=2.4 v(xamp.m1_10)=2.4 v(xamp.m1_11)=2.4 v(xamp.m1_12)=2.4 v(xamp.m1_13)=2.4 v(xamp.m1_14)=2.4 v(xamp.m1_15)=2.4 v(xamp.m1_16)=2.4 v(xamp.m1_17)=2.4 v(xamp.m1_18)=2.4 v(xamp.m1_19)=2.4

.control
optran 1 1 1 0 0 0

* C1 from the AC current of the held electrode site, and IF0 from the loop's law
op
let vt = 1.380649e-23*v(kelvin)/1.602176634e-19
let if0 = 30p*v(kelvin)/310.15*exp(-(v(s2) - v(xbias.n))/vt)/400
let if0_fa = 1e15*if0
echo "if0_fa = $&if0_fa"
set if0 = "$&if0"
alter vsig acmag=1
ac lin 1 1k 1k
let c1_pf = 1e12*abs(i(vsig))/(2*pi*1k)
echo "c1_pf = $&c1_pf"
set c1 = "$&c1_pf"
alter vsig acmag=0

* corner at rest, through the held site
alter vsig acmag=1
ac dec 50 1m 100
meas ac peak_db max vdb(out)
let corner_db = peak_db - 3
meas ac hp_rest_hz when vdb(out)=$&corner_db rise=1
alter vsig acmag=0


* upward drift, current into INN, to 0.8 IF0
* No operating point exists much past IF0, so the sweep stops short of it. The post script fits
* M1's law to both sweeps and gives the drifts from the fit.
let top = 0.8*$if0*1e15
let step = top/32
dc vdrive 0 $&top $&step
let across = v(out) - v(xamp.inn)
let current = i(vinj)
let point = vector(length(current))
setscale point
set wr_singlescale
set wr_vecnames
wrdata drift_up.txt across current

* downward drift, current out of INN, to 10 IF0
let bottom = -10*$if0*1e15
let step = bottom/40
dc vdrive 0 $&bottom $&step
let across = v(out) - v(xamp.inn)
let current = i(vinj)
let point = vector(length(current))
setscale point
wrdata drift_down.txt across current

* and on to the top of the output range, 2.6 V
let bottom = -20000*$if0*1e15
let step = bottom/400
dc vdrive 0 $&bottom $&step
meas dc saturate_down_a find i(vinj) when v(out)=2.6 rise=1
let saturate_down_fa = 1e15*saturate_down_a
let saturate_down_mv_s = 1e3*saturate_down_a/($c1*1e-12)
echo "saturate_down_fa = $&saturate_down_fa"
echo "saturate_down_mv_s = $&saturate_down_mv_s"
.endc

.end
