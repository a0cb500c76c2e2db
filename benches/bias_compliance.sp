bias_compliance: IR and I1 pin voltages, the corner's sensitivity to each current and the sources' headroom

.param irscale = 1
.param i1scale = 1
.param i1leak = 0

* supplies, common mode
vdd vdda 0 {vdd}
vddd vddd 0 {vddd}
vsettle settledrive 0 0
rsettle settledrive settle 1k
vcm vcm 0 2.4
btemp kelvin 0 v=temper+273.15

* IR and I1 as PTAT sources with a 25 mV knee, each fed from its own supply
* The knee stands for the saturation of a real source (98 % of its current at 0.1 V of headroom),
* so the sweep below finds the headroom the loop needs rather than an ideal source's.
virsupply irsupply 0 {vdd}
bir irsupply ir i={irscale}*0.5u*(temper+273.15)/310.15*(1 - exp(-max(v(irsupply) - v(ir), 0)/25m))
vi1supply i1supply 0 0
bi1 vg i1supply i={i1scale}*30p*(temper+273.15)/310.15*(1 - exp(-max(v(vg) - v(i1supply), 0)/25m)) + {i1leak}

* electrode
.subckt electrode tissue site
rseries tissue mid 10k
cdl mid site 1.5n
rleak mid site 1g
.ends
vsig tissue vcm dc 0 ac 1
xelectrode tissue in electrode

* bias loop, one channel and three more channels' M1 gate area
xbias vdda vddd 0 ir vcm settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias
* the power-up flag as after the first settle, a state that an operating point cannot tell apart
.nodeset v(xbias.f)=0
xamp vdda 0 in vcm vg vbn vbp vbnc vbpc setn setp out out rf_amp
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

* operating point
* Vectors made before the first run belong to the constants' plot, which every later plot sees.
let hp_low = 0.1
let hp_high = 1.0
let ir_pin_v = 0
let i1_pin_v = 0
let vdda_v = 0
let hp_nominal = 0
let supply = 0
let ground = 0
let ir_within_5pct_v = 0
let ir_within_row_v = 0
let i1_within_5pct_v = 0
let i1_within_row_v = 0
let open_5pct = 1
let open_row = 1
let corner_hz = vector(2)*0
let scales = vector(2)
let scales[0] = 1.2
let scales[1] = 0.8
let index = 0
let scale = 1
op
let vdda_v = v(vdda)
let ir_pin_v = v(ir)
let i1_pin_v = v(vg)
let ir_headroom_v = v(vdda) - v(ir)
let vt = 1.380649e-23*v(kelvin)/1.602176634e-19
let rir_over_vt = (v(s2) - v(xbias.n))/vt
echo "ir_pin_v = $&ir_pin_v"
echo "i1_pin_v = $&i1_pin_v"
echo "ir_headroom_v = $&ir_headroom_v"
echo "rir_over_vt = $&rir_over_vt"
ac dec 50 1m 100
meas ac peak_db max vdb(out)
let corner_db = peak_db - 3
meas ac hp_hz when vdb(out)=$&corner_db rise=1
let hp_nominal = hp_hz
echo "hp_hz = $&hp_nominal"

* sensitivities, each current 20 % high and 20 % low
* The operating point of M1 moves the corner by about 1 % from one solution to the next, so
* the steps are wide and the sensitivity is taken between the two.
let index = 0
while index < 2
  let scale = scales[index]
  alterparam irscale = $&scale
  reset
  ac dec 50 1m 100
  meas ac peak_db max vdb(out)
  let corner_db = peak_db - 3
  let hp_step = 0
  meas ac hp_step when vdb(out)=$&corner_db rise=1
  let const.corner_hz[index] = hp_step
  let index = index + 1
end
let ir_sensitivity = ln(corner_hz[0]/corner_hz[1])/ln(1.2/0.8)
echo "ir_sensitivity = $&ir_sensitivity"
alterparam irscale = 1
let index = 0
while index < 2
  let scale = scales[index]
  alterparam i1scale = $&scale
  reset
  ac dec 50 1m 100
  meas ac peak_db max vdb(out)
  let corner_db = peak_db - 3
  let hp_step = 0
  meas ac hp_step when vdb(out)=$&corner_db rise=1
  let const.corner_hz[index] = hp_step
  let index = index + 1
end
let i1_sensitivity = ln(corner_hz[0]/corner_hz[1])/ln(1.2/0.8)
echo "i1_sensitivity = $&i1_sensitivity"

* a 3 pA leak out of the I1 pin adds to I1
alterparam i1scale = 1
alterparam i1leak = 3p
reset
ac dec 50 1m 100
meas ac peak_db max vdb(out)
let corner_db = peak_db - 3
meas ac hp_leak when vdb(out)=$&corner_db rise=1
let leak_3pa_pct = 100*(hp_leak/hp_nominal - 1)
echo "leak_3pa_pct = $&leak_3pa_pct"
alterparam i1leak = 0
reset

* IR source's supply lowered toward the pin in 20 mV steps
* The lowest supply at which the corner stays within 5 % and within the row's 0.1 to 1 Hz. A
* corner that leaves the sweep's range fails its .meas, which then keeps the zero set before it.
* Each sweep stops once both are passed, because a starved loop has no operating point.
let supply = ir_pin_v + 0.4
let ir_within_5pct_v = supply
let ir_within_row_v = supply
let open_5pct = 1
let open_row = 1
while supply > ir_pin_v - 0.6 and open_5pct + open_row > 0
  alter virsupply dc = $&supply
  ac dec 50 1m 100
  meas ac peak_db max vdb(out)
  let corner_db = peak_db - 3
  let hp_step = 0
  meas ac hp_step when vdb(out)=$&corner_db rise=1
  if abs(hp_step/hp_nominal - 1) < 0.05 and open_5pct > 0
    let ir_within_5pct_v = supply
  else
    let open_5pct = 0
  end
  if hp_step > hp_low and hp_step < hp_high and open_row > 0
    let ir_within_row_v = supply
  else
    let open_row = 0
  end
  let supply = supply - 0.02
end
echo "ir_supply_5pct_v = $&ir_within_5pct_v"
if open_row > 0
  echo "error: the corner stayed inside its row down to the end of the IR sweep"
else
  echo "ir_supply_row_v = $&ir_within_row_v"
end
alter virsupply dc = $&vdda_v

* I1 sink's return raised toward the pin in 20 mV steps
let ground = i1_pin_v - 0.4
let i1_within_5pct_v = ground
let i1_within_row_v = ground
let open_5pct = 1
let open_row = 1
while ground < i1_pin_v + 0.2 and open_5pct + open_row > 0
  alter vi1supply dc = $&ground
  ac dec 50 1m 100
  meas ac peak_db max vdb(out)
  let corner_db = peak_db - 3
  let hp_step = 0
  meas ac hp_step when vdb(out)=$&corner_db rise=1
  if abs(hp_step/hp_nominal - 1) < 0.05 and open_5pct > 0
    let i1_within_5pct_v = ground
  else
    let open_5pct = 0
  end
  if hp_step > hp_low and hp_step < hp_high and open_row > 0
    let i1_within_row_v = ground
  else
    let open_row = 0
  end
  let ground = ground + 0.02
end
echo "i1_return_5pct_v = $&i1_within_5pct_v"
if open_row > 0
  echo "error: the corner stayed inside its row up to the end of the I1 sweep"
else
  echo "i1_return_row_v = $&i1_within_row_v"
end
.endc

.end
