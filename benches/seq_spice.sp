seq_spice: rf_seq as transistors, select pattern, sync and clock to select delay

* supplies
VDDD vddd 0 {vddd}
VDDA vdda 0 {vdd}

* 565 kHz clock and reset through 1 kohm with 2 ns edges, reset released between edges 3 and 4
* The clock edge is a slow and a fast ramp in series, as in frontend_tran, so the flops switch
* between breakpoints with steps near 0.1 ns.
.param period = {1/565e3}
VCLK clks clkedge PULSE(0 {vddd/2} 1u 2n 2n {period/2-2n} {period})
VCLKEDGE clkedge 0 PULSE(0 {vddd/2} {1u+0.75n} 0.5n 0.5n {period/2-0.5n} {period})
RCLK clks clk 1k
VRST rsts 0 PWL(0 0 {1u+2.5*period} 0 {1u+2.5*period+2n} {vddd})
RRST rsts rst_n 1k

X1 vddd 0 clk rst_n sel1 sel2 sel3 sel4 sync rf_seq

* bias lines from bench PTAT currents into the unit devices of the bias contract
BIBN vdda vbn I = 0.5u*(temper+273.15)/310.15
XMBN vbn vbn 0 0 sg13_hv_nmos w=2u l=2u $ VBN unit device
BIBP vbp 0 I = 0.5u*(temper+273.15)/310.15
XMBP vbp vbp vdda vdda sg13_hv_pmos w=4u l=2u $ VBP unit device

* each select drives a follower's level shifter
X11 vdda vddd 0 in sel1 vbn vbp col rf_follow
X12 vdda vddd 0 in sel2 vbn vbp col rf_follow
X13 vdda vddd 0 in sel3 vbn vbp col rf_follow
X14 vdda vddd 0 in sel4 vbn vbp col rf_follow
VIN in 0 1.7
cwire_col col 0 1p
cwire_sync sync 0 50f

.control
save clk rst_n sel1 sel2 sel3 sel4 sync vddd
* Hold the step at 1 ns. With 2 ns ngspice stopped at a clock edge with a timestep too small.
tran 1n 23u 0 1n
let vhalf = v(vddd)[0]/2

* clock to select delay, first frame after reset, where SEL1 is already high from reset
meas tran delay2 trig v(clk) val=$&vhalf rise=5 targ v(sel2) val=$&vhalf rise=1
meas tran delay3 trig v(clk) val=$&vhalf rise=6 targ v(sel3) val=$&vhalf rise=1
meas tran delay4 trig v(clk) val=$&vhalf rise=7 targ v(sel4) val=$&vhalf rise=1
meas tran delay1 trig v(clk) val=$&vhalf rise=8 targ v(sel1) val=$&vhalf rise=1
compose delays values delay1 delay2 delay3 delay4
let sel_delay_ns = vecmax(delays)*1e9

* state just before each clock edge, from the last edge in reset (channel 1 held) through nine slots
linearize sel1 sel2 sel3 sel4 sync
let period = 1/565e3
let step = time[1] - time[0]
let threshold = tran1.vhalf
let errors = 0
let slot = 0
repeat 10
  let index = floor((1u + (slot + 3)*period - 0.05*period)/step + 0.5)
  let phase = slot - 1 - 4*floor((slot - 1)/4)
  let expect1 = (slot eq 0) or (phase eq 0)
  let expect2 = (slot gt 0) and (phase eq 1)
  let expect3 = (slot gt 0) and (phase eq 2)
  let expect4 = (slot gt 0) and (phase eq 3)
  let expectsync = (slot gt 4) and (phase eq 0)
  let wrong = ((sel1[index] gt threshold) ne expect1) or ((sel2[index] gt threshold) ne expect2)
  let wrong = wrong or ((sel3[index] gt threshold) ne expect3) or ((sel4[index] gt threshold) ne expect4)
  let wrong = wrong or ((sync[index] gt threshold) ne expectsync)
  let errors = errors + wrong
  let slot = slot + 1
end
let seq_errors = errors
print seq_errors
let sel_delay_ns = tran1.sel_delay_ns
print sel_delay_ns
.endc
.end
