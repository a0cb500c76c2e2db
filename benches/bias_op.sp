bias_op: M1 operating point against the gate-bias law

* supplies, common mode, ptat currents
vdd vdda 0 {vdd}
vddd vddd 0 {vddd}
vsettle settledrive 0 0
rsettle settledrive settle 1k
vcm vcm 0 2.4
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 vg 0 i=30p*(temper+273.15)/310.15
btemp kelvin 0 v=temper+273.15

* electrode
.subckt electrode tissue site
rseries tissue mid 10k
cdl mid site 1.5n
rleak mid site 1g
.ends
vsig tissue vcm dc 0 ac 1
xelectrode tissue in electrode

* bias loop, one channel and three more channels' M1 gate area
xbias vdda vddd 0 ir vcm settle vg s2 sa vbn vbp vbnc vbpc setn setp rf_bias
* the power-up flag as after the first settle, a state that an operating point cannot tell apart
.nodeset v(xbias.f)=0
* A's output current into S2 is the IR copy through R plus I1 through M2
vsa sa s2 0
xamp vdda 0 in vcm vg vbn vbp vbnc vbpc setn setp out out rf_amp
xm1b vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1c vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1d vcm vg vcm vcm sg13_hv_pmos w=1u l=40u

.nodeset v(xamp.inn)=2.4 v(out)=2.4
* inner nodes of M1, which the operating point otherwise loses at 0 C
.nodeset v(xamp.m1_1)=2.4 v(xamp.m1_2)=2.4 v(xamp.m1_3)=2.4 v(xamp.m1_4)=2.4 v(xamp.m1_5)=2.4 v(xamp.m1_6)=2.4 v(xamp.m1_7)=2.4 v(xamp.m1_8)=2.4 v(xamp.m1_9)=2.4 v(xamp.m1_10)=2.4 v(xamp.m1_11)=2.4 v(xamp.m1_12)=2.4 v(xamp.m1_13)=2.4 v(xamp.m1_14)=2.4 v(xamp.m1_15)=2.4 v(xamp.m1_16)=2.4 v(xamp.m1_17)=2.4 v(xamp.m1_18)=2.4 v(xamp.m1_19)=2.4

.control
optran 1 1 1 0 0 0
op

* law of the loop
let vt = 1.380649e-23*v(kelvin)/1.602176634e-19
let rir_mv = 1000*(v(s2) - v(xbias.n))
let i1_bench = 30p*v(kelvin)/310.15
let if0_fa = 1e15*i1_bench*exp(-(v(s2) - v(xbias.n))/vt)/400
let c3 = 200.2f
let hp_formula_hz = (if0_fa*1e-15/vt)/(2*pi*c3)
echo "rir_mv = $&rir_mv"
echo "if0_fa = $&if0_fa"
echo "hp_formula_hz = $&hp_formula_hz"

* M1 itself
* Junction leakage into the chain and the operating-point offset both show as a corner off the
* formula, which an extracted netlist lets no bench read device by device.
let delta_mv = 1000*(v(out) - v(xamp.inn))
echo "delta_mv = $&delta_mv"

* IR copy into N and the bias currents
let ir_bench = 0.5u*v(kelvin)/310.15
let copy_err_pct = 100*(i(vsa) - i1_bench - ir_bench)/ir_bench
let supply_ua = -1e6*vdd#branch
echo "copy_err_pct = $&copy_err_pct"
echo "supply_ua = $&supply_ua"

* simulated corner of the channel
ac dec 50 1m 100
meas ac peak_db max vdb(out)
let corner_db = peak_db - 3
meas ac hp_hz when vdb(out)=$&corner_db rise=1
let formula_pct = 100*(hp_hz/op1.hp_formula_hz - 1)
echo "formula_pct = $&formula_pct"
.endc

.end
