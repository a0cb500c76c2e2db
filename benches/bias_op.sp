bias_op: M1 operating point against the gate-bias law

* supplies, common mode, ptat currents
vdd vdda 0 {vdd}
vcm vcm 0 2.4
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 i1 0 i=30p*(temper+273.15)/310.15
btemp kelvin 0 v=temper+273.15

* electrode
.subckt electrode tissue site
rseries tissue mid 10k
cdl mid site 1.5n
rleak mid site 1g
.ends
vsig tissue vcm dc 0 ac 1
xelectrode tissue in electrode

* bias loop, one channel and three more M1 gates
xbias vdda 0 ir i1 vcm vg s2 vbn vbp vbnc vbpc rf_bias
xamp vdda 0 in vcm vg s2 vbn vbp vbnc vbpc out rf_amp
xm1b vcm vg vcm s2 sg13_hv_pmos w=1u l=40u
xm1c vcm vg vcm s2 sg13_hv_pmos w=1u l=40u
xm1d vcm vg vcm s2 sg13_hv_pmos w=1u l=40u

.nodeset v(xamp.inn)=2.4 v(out)=2.4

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
let m1_junction_fa = 1e15*(@n.xamp.xm1.nsg13_hv_pmos[ijs] + @n.xamp.xm1.nsg13_hv_pmos[ijd])
let junction_pct = 100*abs(m1_junction_fa)/if0_fa
let hp_m1_hz = @n.xamp.xm1.nsg13_hv_pmos[gds]/(2*pi*c3)
let delta_mv = 1000*(v(out) - v(xamp.inn))
echo "m1_junction_fa = $&m1_junction_fa"
echo "junction_pct = $&junction_pct"
echo "hp_m1_hz = $&hp_m1_hz"
echo "delta_mv = $&delta_mv"

* IR copy into N and the bias currents
let ir_bench = 0.5u*v(kelvin)/310.15
let copy_err_pct = 100*(@n.xbias.xmk2.nsg13_hv_nmos[ids] - ir_bench)/ir_bench
let supply_ua = -1e6*vdd#branch
echo "copy_err_pct = $&copy_err_pct"
echo "supply_ua = $&supply_ua"

* simulated corner of the channel
ac dec 50 1m 100
meas ac peak_db max vdb(out)
let corner_db = peak_db - 3
meas ac hp_hz when vdb(out)=$&corner_db rise=1
.endc

.end
