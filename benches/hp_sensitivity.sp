hp_sensitivity: shares of the mismatch terms in ln(hp_hz) at one operating point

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

* bias loop and one channel
xbias vdda vddd 0 ir vcm settle vg s2 sa vbn vbp vbnc vbpc setn setp rf_bias
* the power-up flag as after the first settle, a state that an operating point cannot tell apart
.nodeset v(xbias.f)=0
* A's output current into S2 is the IR copy through R plus I1 through M2
vsa sa s2 0
xamp vdda 0 in vcm vg vbn vbp vbnc vbpc setn setp out out rf_amp

* three more channels' M1 gate area on VG, so the loop carries four channels
xm1b vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1c vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1d vcm vg vcm vcm sg13_hv_pmos w=1u l=40u

* next stage, deselected, column held by another channel
xfollow vdda vddd 0 out 0 vbn vbp col rf_follow
vcol col 0 1.9

.nodeset v(xamp.inn)=2.4 v(out)=2.4
* bias lines, whose stacked diodes the operating point can otherwise lose in a mismatch sample
.nodeset v(vbn)=0.7 v(vbp)={vdd-0.8}
* inner nodes of M1, which the operating point otherwise loses at 0 C
.nodeset v(xamp.m1_1)=2.4 v(xamp.m1_2)=2.4 v(xamp.m1_3)=2.4 v(xamp.m1_4)=2.4 v(xamp.m1_5)=2.4 v(xamp.m1_6)=2.4 v(xamp.m1_7)=2.4 v(xamp.m1_8)=2.4 v(xamp.m1_9)=2.4 v(xamp.m1_10)=2.4 v(xamp.m1_11)=2.4 v(xamp.m1_12)=2.4 v(xamp.m1_13)=2.4 v(xamp.m1_14)=2.4 v(xamp.m1_15)=2.4 v(xamp.m1_16)=2.4 v(xamp.m1_17)=2.4 v(xamp.m1_18)=2.4 v(xamp.m1_19)=2.4

.control
* A failed operating point must stop the run rather than fall back to a transient one.
optran 1 1 1 0 0 0
op

* measured terms of the gate-bias law
* IF0 = I1*exp(-(V(S2) - V(INN))/VT)/400, and V(S2) - V(INN) = R*I(copy) + (V(N) - V(VCM)) - (V(INN) - V(VCM)).
* R is held against its drawn 100 kohm, so the mean of ln_r carries the process and its spread the mismatch.
let vt = 1.380649e-23*v(kelvin)/1.602176634e-19
let ir_bench = 0.5u*v(kelvin)/310.15
let i1_bench = 30p*v(kelvin)/310.15
let c3 = 200.2f
let r_drawn = 100k
let i_copy = i(vsa) - i1_bench
let r_meas = (v(s2) - v(xbias.n))/i_copy
let offset_a = v(xbias.n) - v(vcm)
let offset_ota = v(xamp.inn) - v(vcm)

* figures in mV and percent
let copy_err_pct = 100*(i_copy - ir_bench)/ir_bench
let r_dev_pct = 100*(r_meas - r_drawn)/r_drawn
let offset_a_mv = 1000*offset_a
let offset_ota_mv = 1000*offset_ota
echo "copy_err_pct = $&copy_err_pct"
echo "r_dev_pct = $&r_dev_pct"
echo "offset_a_mv = $&offset_a_mv"
echo "offset_ota_mv = $&offset_ota_mv"

* shares in ln(hp_hz)
let ln_copy = -r_meas*(i_copy - ir_bench)/vt
let ln_r = -(r_meas - r_drawn)*ir_bench/vt
let ln_offset_a = -offset_a/vt
let ln_offset_ota = offset_ota/vt
let ln_base = ln(i1_bench/(400*2*pi*c3*vt)) - r_drawn*ir_bench/vt
let hp_formula_hz = exp(ln_base + ln_copy + ln_r + ln_offset_a + ln_offset_ota)
echo "ln_copy = $&ln_copy"
echo "ln_r = $&ln_r"
echo "ln_offset_a = $&ln_offset_a"
echo "ln_offset_ota = $&ln_offset_ota"
echo "hp_formula_hz = $&hp_formula_hz"

* simulated corner, and the part the measured terms leave to M1 against M2
ac dec 50 1m 100
meas ac peak_db max vdb(out)
let corner_db = peak_db - 3
meas ac hp_hz when vdb(out)=$&corner_db rise=1
let ln_hp = ln(hp_hz)
let ln_m1_m2 = ln_hp - ln(op1.hp_formula_hz)
echo "ln_hp = $&ln_hp"
echo "ln_m1_m2 = $&ln_m1_m2"
.endc

.end
