frontend_tran: four channels, bias, followers, column, buffer and sequencer in one transient
.include cells/rf_top.spice

.param period = {1/565e3}
.param tstep = 5u
.param treset = 195u
.param tfirst = 196u
.param tslow = {tfirst + 12*period}
.param dwell = 20u
.param tstop = {tslow + 4*dwell + 1u}

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 2.4
bir vdda ir i = 0.5u*(temper + 273.15)/310.15
bi1 i1 0 i = 30p*(temper + 273.15)/310.15

* electrodes: distinct levels, neighbours more than 1 V apart at AOUT
.subckt electrode site tissue
rseries site inner 10k
cdl inner tissue 1.5n
rleak inner tissue 1g
.ends electrode

vstep1 tissue1 vcm 0
vstep2 tissue2 vcm pwl(0 0 {tstep} 0 {tstep+1u} 6.0m)
vstep3 tissue3 vcm pwl(0 0 {tstep} 0 {tstep+1u} 0.2m)
vstep4 tissue4 vcm pwl(0 0 {tstep} 0 {tstep+1u} 6.2m)
xel1 in1 tissue1 electrode
xel2 in2 tissue2 electrode
xel3 in3 tissue3 electrode
xel4 in4 tissue4 electrode

* clock and reset through 1 kohm
* twelve slots at 565 kHz, then four long dwells, one on each channel
* A behavioural switch between two clocks stalled the timestep at falling edges, so the two
* pulse trains are counted (13 and 4 pulses) and stacked in series.
* Each 2 ns edge is the sum of a slow and a fast ramp, so it is steeper in the middle like a
* driver's edge. Its four corners are breakpoints and hold the step near 0.1 ns while the
* flops switch, where a 0.8 ns step sent Newton to megavolts and NaN (PSP has no limiting).
vfast clkdrive fastedge pulse(0 {vddd/2} {tfirst} 2n 2n {period/2-2n} {period} 13)
vfastedge fastedge clkslow pulse(0 {vddd/2} {tfirst+0.75n} 0.5n 0.5n {period/2-0.5n} {period} 13)
vslow clkslow slowedge pulse(0 {vddd/2} {tslow+dwell} 2n 2n {dwell/2-2n} {dwell} 4)
vslowedge slowedge 0 pulse(0 {vddd/2} {tslow+dwell+0.75n} 0.5n 0.5n {dwell/2-0.5n} {dwell} 4)
rclk clkdrive clk 1k
vrst rstdrive 0 pwl(0 0 {treset} 0 {treset+2n} {vddd})
rrst rstdrive rst_n 1k
vsettle settledrive 0 0
rsettle settledrive settle 1k

xtop vdda vddd 0 ir i1 vcm settle clk rst_n in1 in2 in3 in4 aout sync rf_top
* the power-up flag as after the first settle, a state that an operating point cannot tell apart
.nodeset v(xtop.xbias.f)=0

* sample switch and capacitor
rsample aout samp 100
csample samp 0 10p

* A 10 ns step limit keeps the transistor-level sequencer converging at clock edges, where a
* 20 ns limit stopped at ff_hot with a timestep too small.
.tran 5n {tstop} 0 10n
.nodeset v(xtop.out1)=2.4 v(xtop.out2)=2.4 v(xtop.out3)=2.4 v(xtop.out4)=2.4
* bias lines, whose stacked diodes the operating point otherwise loses
.nodeset v(xtop.vbn)=0.7 v(xtop.vbp)={vdd-0.8}
.nodeset v(xtop.xamp1.inn)=2.4 v(xtop.xamp2.inn)=2.4 v(xtop.xamp3.inn)=2.4 v(xtop.xamp4.inn)=2.4
* inner nodes of each M1, which the operating point otherwise loses at 0 C
.nodeset v(xtop.xamp1.m1_1)=2.4 v(xtop.xamp1.m1_2)=2.4 v(xtop.xamp1.m1_3)=2.4 v(xtop.xamp1.m1_4)=2.4 v(xtop.xamp1.m1_5)=2.4 v(xtop.xamp1.m1_6)=2.4 v(xtop.xamp1.m1_7)=2.4 v(xtop.xamp1.m1_8)=2.4 v(xtop.xamp1.m1_9)=2.4 v(xtop.xamp1.m1_10)=2.4 v(xtop.xamp1.m1_11)=2.4 v(xtop.xamp1.m1_12)=2.4 v(xtop.xamp1.m1_13)=2.4 v(xtop.xamp1.m1_14)=2.4 v(xtop.xamp1.m1_15)=2.4 v(xtop.xamp1.m1_16)=2.4 v(xtop.xamp1.m1_17)=2.4 v(xtop.xamp1.m1_18)=2.4 v(xtop.xamp1.m1_19)=2.4
.nodeset v(xtop.xamp2.m1_1)=2.4 v(xtop.xamp2.m1_2)=2.4 v(xtop.xamp2.m1_3)=2.4 v(xtop.xamp2.m1_4)=2.4 v(xtop.xamp2.m1_5)=2.4 v(xtop.xamp2.m1_6)=2.4 v(xtop.xamp2.m1_7)=2.4 v(xtop.xamp2.m1_8)=2.4 v(xtop.xamp2.m1_9)=2.4 v(xtop.xamp2.m1_10)=2.4 v(xtop.xamp2.m1_11)=2.4 v(xtop.xamp2.m1_12)=2.4 v(xtop.xamp2.m1_13)=2.4 v(xtop.xamp2.m1_14)=2.4 v(xtop.xamp2.m1_15)=2.4 v(xtop.xamp2.m1_16)=2.4 v(xtop.xamp2.m1_17)=2.4 v(xtop.xamp2.m1_18)=2.4 v(xtop.xamp2.m1_19)=2.4
.nodeset v(xtop.xamp3.m1_1)=2.4 v(xtop.xamp3.m1_2)=2.4 v(xtop.xamp3.m1_3)=2.4 v(xtop.xamp3.m1_4)=2.4 v(xtop.xamp3.m1_5)=2.4 v(xtop.xamp3.m1_6)=2.4 v(xtop.xamp3.m1_7)=2.4 v(xtop.xamp3.m1_8)=2.4 v(xtop.xamp3.m1_9)=2.4 v(xtop.xamp3.m1_10)=2.4 v(xtop.xamp3.m1_11)=2.4 v(xtop.xamp3.m1_12)=2.4 v(xtop.xamp3.m1_13)=2.4 v(xtop.xamp3.m1_14)=2.4 v(xtop.xamp3.m1_15)=2.4 v(xtop.xamp3.m1_16)=2.4 v(xtop.xamp3.m1_17)=2.4 v(xtop.xamp3.m1_18)=2.4 v(xtop.xamp3.m1_19)=2.4
.nodeset v(xtop.xamp4.m1_1)=2.4 v(xtop.xamp4.m1_2)=2.4 v(xtop.xamp4.m1_3)=2.4 v(xtop.xamp4.m1_4)=2.4 v(xtop.xamp4.m1_5)=2.4 v(xtop.xamp4.m1_6)=2.4 v(xtop.xamp4.m1_7)=2.4 v(xtop.xamp4.m1_8)=2.4 v(xtop.xamp4.m1_9)=2.4 v(xtop.xamp4.m1_10)=2.4 v(xtop.xamp4.m1_11)=2.4 v(xtop.xamp4.m1_12)=2.4 v(xtop.xamp4.m1_13)=2.4 v(xtop.xamp4.m1_14)=2.4 v(xtop.xamp4.m1_15)=2.4 v(xtop.xamp4.m1_16)=2.4 v(xtop.xamp4.m1_17)=2.4 v(xtop.xamp4.m1_18)=2.4 v(xtop.xamp4.m1_19)=2.4

.control
* A failed operating point must stop the run rather than fall back to a transient one.
optran 1 1 1 0 0 0

save v(clk) v(samp) v(sync) v(vdda) v(vddd) v(vcm) i(vdda) i(vddd)
save v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.out4)
run
let clk = v(clk)
let samp = v(samp)
let sync = v(sync)
let vdda = v(vdda)
let idda = -i(vdda)
let vddd = v(vddd)
let iddd = -i(vddd)
let vcm = v(vcm)
let out1 = v(xtop.out1)
let out2 = v(xtop.out2)
let out3 = v(xtop.out3)
let out4 = v(xtop.out4)
set wr_singlescale
set wr_vecnames
wrdata frontend_tran.txt clk samp sync vdda idda vddd iddd vcm out1 out2 out3 out4
.endc
.end
