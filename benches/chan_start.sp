chan_start: channel started from zero supplies with SETTLE held high, then released, through the electrode

* order 0 brings VDDD and SETTLE up before VDDA, order 1 brings them up 10 ms after VDDA
.param order = 0
.param tlogic = 110u
.param tanalog = 1.01m
.param tlate = {order*(tanalog + 10m)}
.param trelease = {20m + tlate}
.param tstop = {0.42 + tlate}
.param window = 0.2
.csparam tanalog = {tanalog}
.csparam trelease = {trelease}
.csparam tstop = {tstop}
.csparam window = {window}

* node 0 is VCM
* Every voltage is taken against VCM, so that the electrode node IN sits near 0 V. At 2.4 V the
* round-off of the capacitor model's 55 mohm series resistors left femtoamperes in KCL at IN,
* which the 1 Gohm leak does not remove, and IN drifted by 0.1 to 0.2 mV over 200 ms.
vcm 0 vss dc 2.4 pwl(0 0 10u 0 {tanalog} 2.4)

* supplies and ptat currents from zero
* The logic supply and SETTLE come up first. With VDDD rising over the analog ramp, the level
* shifter's latch flipped at 0.4 to 0.5 V of VDDD and ngspice stopped with a timestep too small.
vdd vdda vss dc {vdd} pwl(0 0 10u 0 {tanalog} {vdd})
vddd vddd vss dc {vddd} pwl(0 0 {tlate+10u} 0 {tlate+tlogic} {vddd})
vsettle settledrive vss dc 0 pwl(0 0 {tlate+10u} 0 {tlate+tlogic} {vddd} {trelease} {vddd} {trelease+2n} 0)
rsettle settledrive settle 1k
bir vdda ir i=0.5u*(temper+273.15)/310.15*v(vdda,vss)/{vdd}
bi1 vg vss i=30p*(temper+273.15)/310.15*v(vdda,vss)/{vdd}
btemp kelvin vss v=temper+273.15

* pacing source
* Its edges hold the timestep under 0.25 us through the analog ramp. With longer steps the
* transient stopped with a timestep too small at ff_hot and 37 C.
vpace pace vss pulse(0 1 10u 0.1u 0.1u 0.15u 0.5u 2400)
rpace pace vss 1meg
* The same from VDDD's rise and from SETTLE's fall, where larger steps let the weak latch of F
* in rf_bias change state within a single step.
vpace_logic pace_logic vss pulse(0 1 {tlate+10u} 0.1u 0.1u 0.15u 0.5u 400)
rpace_logic pace_logic vss 1meg
vpace_release pace_release vss pulse(0 1 {trelease} 0.1u 0.1u 0.15u 0.5u 400)
rpace_release pace_release vss 1meg

* electrode, tissue on VCM
.subckt electrode tissue site
rseries tissue mid 10k
cdl mid site 1.5n
rleak mid site 1g
.ends
xelectrode 0 in electrode

* bias loop and one channel
xbias vdda vddd vss ir 0 settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias
* the power-up flag as after the first settle, a state that an operating point cannot tell apart
.nodeset v(xbias.f)=-2.4
xamp vdda vss in 0 vg vbn vbp vbnc vbpc setn setp out out rf_amp

* the other three channels
* Their M1 chains load VG and refill as this channel's does, and their two settle switches load
* SETN. One of the switches has its drain at the bottom of OUT's range and gives the off-state
* leakage.
.subckt m1_chain fb vg inn vcm
xu01 fb vg n1 vcm sg13_hv_pmos w=1u l=2u
xu02 n1 vg n2 vcm sg13_hv_pmos w=1u l=2u
xu03 n2 vg n3 vcm sg13_hv_pmos w=1u l=2u
xu04 n3 vg n4 vcm sg13_hv_pmos w=1u l=2u
xu05 n4 vg n5 vcm sg13_hv_pmos w=1u l=2u
xu06 n5 vg n6 vcm sg13_hv_pmos w=1u l=2u
xu07 n6 vg n7 vcm sg13_hv_pmos w=1u l=2u
xu08 n7 vg n8 vcm sg13_hv_pmos w=1u l=2u
xu09 n8 vg n9 vcm sg13_hv_pmos w=1u l=2u
xu10 n9 vg n10 vcm sg13_hv_pmos w=1u l=2u
xu11 n10 vg n11 vcm sg13_hv_pmos w=1u l=2u
xu12 n11 vg n12 vcm sg13_hv_pmos w=1u l=2u
xu13 n12 vg n13 vcm sg13_hv_pmos w=1u l=2u
xu14 n13 vg n14 vcm sg13_hv_pmos w=1u l=2u
xu15 n14 vg n15 vcm sg13_hv_pmos w=1u l=2u
xu16 n15 vg n16 vcm sg13_hv_pmos w=1u l=2u
xu17 n16 vg n17 vcm sg13_hv_pmos w=1u l=2u
xu18 n17 vg n18 vcm sg13_hv_pmos w=1u l=2u
xu19 n18 vg n19 vcm sg13_hv_pmos w=1u l=2u
xu20 n19 vg inn vcm sg13_hv_pmos w=1u l=2u
.ends
xchain2 0 vg 0 0 m1_chain
xchain3 0 vg 0 0 m1_chain
xchain4 0 vg 0 0 m1_chain
xsw2 0 setn 0 0 sg13_hv_pmos w=0.3u l=0.4u
xswi2 0 setn 0 0 sg13_hv_pmos w=0.3u l=0.4u
xsw3 0 setn 0 0 sg13_hv_pmos w=0.3u l=0.4u
xswi3 0 setn 0 0 sg13_hv_pmos w=0.3u l=0.4u
xswi4 0 setn 0 0 sg13_hv_pmos w=0.3u l=0.4u
xleak leakfb setn leakinn 0 sg13_hv_pmos w=0.3u l=0.4u
vleakfb leakfb vss dc 1.05 pwl(0 0 10u 0 {tanalog} 1.05)
vleak leakinn 0 0

* inner node capacitance, for the charge of the chain
iprobe 0 xamp.m1_10 dc 0 ac 1

* next stage, deselected, column held by another channel
xfollow vdda vddd vss out vss vbn vbp col rf_follow
vcol col vss dc 1.9 pwl(0 0 10u 0 {tanalog} 1.9)

.nodeset v(xamp.inn)=0 v(out)=0 v(in)=0
* inner nodes of M1, which the operating point otherwise loses at 0 C
.nodeset v(xamp.m1_1)=0 v(xamp.m1_2)=0 v(xamp.m1_3)=0 v(xamp.m1_4)=0 v(xamp.m1_5)=0 v(xamp.m1_6)=0 v(xamp.m1_7)=0 v(xamp.m1_8)=0 v(xamp.m1_9)=0 v(xamp.m1_10)=0 v(xamp.m1_11)=0 v(xamp.m1_12)=0 v(xamp.m1_13)=0 v(xamp.m1_14)=0 v(xamp.m1_15)=0 v(xamp.m1_16)=0 v(xamp.m1_17)=0 v(xamp.m1_18)=0 v(xamp.m1_19)=0

.control
* A failed operating point must stop the run rather than fall back to a transient one.
optran 1 1 1 0 0 0

* off-state leakage of the settle switch into INN, at full supply with SETTLE low
* A kit device of XSW's size has its gate on SETN and its drain at the bottom of OUT's range.
* Its junction on INN has no bias, so what reaches INN is its drain-source conductance, which
* is taken against M1's own (IF0/VT, IF0 from the bias loop's operating point).
op
let vt = 1.380649e-23*v(kelvin,vss)/1.602176634e-19
let i1_bench = 30p*v(kelvin,vss)/310.15
let if0 = i1_bench*exp(-(v(s2) - v(xbias.n))/vt)/400
let switch_leak_fa = 1e15*abs(i(vleak))
let switch_g_pct = 100*abs(i(vleak))/(0 - v(leakfb))/(if0/vt)
let setn_high_v = v(setn,vss)
echo "switch_leak_fa = $&switch_leak_fa"
echo "switch_g_pct = $&switch_g_pct"
echo "setn_high_v = $&setn_high_v"

* capacitance of one inner node of M1, at 100 kHz where the chain's conductance is negligible
ac lin 1 100k 100k
let inner_node_ff = 1e15*imag(1/v(xamp.m1_10))/(2*pi*100e3)
echo "inner_node_ff = $&inner_node_ff"
let cnode = inner_node_ff*1e-15

* start from zero supplies, the operating point at t = 0 has every supply at zero
* trtol=1 because the default stopped the analog ramp with a timestep too small at tt. The
* 50 us step limit carries the transient through the switches' cut-off, where longer steps
* stopped it with a timestep too small. abstol=1e-14 keeps IN's KCL error near 0.01 pA.
option trtol=1 abstol=1e-14
save v(out) v(xamp.inn) v(in) v(vg) v(setn) v(setp) v(vdda) v(vddd) v(settle) v(vss) v(xbias.t) v(xamp.m1_1) v(xamp.m1_2) v(xamp.m1_3) v(xamp.m1_4) v(xamp.m1_5) v(xamp.m1_6) v(xamp.m1_7) v(xamp.m1_8) v(xamp.m1_9) v(xamp.m1_10) v(xamp.m1_11) v(xamp.m1_12) v(xamp.m1_13) v(xamp.m1_14) v(xamp.m1_15) v(xamp.m1_16) v(xamp.m1_17) v(xamp.m1_18) v(xamp.m1_19)
tran 10u $&tstop 0 50u
let offset = v(out) - v(xamp.inn)

* record for the datasheet's power-up figure, every level against VSS
* The names differ from the nodes', which a vector of the same name would hide from later lines.
let rec_vdda = v(vdda) - v(vss)
let rec_vddd = v(vddd) - v(vss)
let rec_settle = v(settle) - v(vss)
let rec_setn = v(setn) - v(vss)
let rec_setp = v(setp) - v(vss)
let rec_vcm = 0 - v(vss)
let rec_offset_mv = 1000*offset
let rec_in_uv = 1e6*v(in)
set wr_singlescale
set wr_vecnames
wrdata chan_start.txt rec_vdda rec_vddd rec_settle rec_setn rec_setp rec_vcm rec_offset_mv rec_in_uv
let inner = v(xamp.m1_1)+v(xamp.m1_2)+v(xamp.m1_3)+v(xamp.m1_4)+v(xamp.m1_5)+v(xamp.m1_6)+v(xamp.m1_7)+v(xamp.m1_8)+v(xamp.m1_9)+v(xamp.m1_10)+v(xamp.m1_11)+v(xamp.m1_12)+v(xamp.m1_13)+v(xamp.m1_14)+v(xamp.m1_15)+v(xamp.m1_16)+v(xamp.m1_17)+v(xamp.m1_18)+v(xamp.m1_19) - 19*v(xamp.inn)

* channel settled while SETTLE is high
let late = (time gt tanalog) and (time lt trelease) and (abs(offset) gt 1m)
let start_settle_ms = 1000*(vecmax(late*time) - tanalog)
if start_settle_ms < 0
  let start_settle_ms = 0
end
echo "start_settle_ms = $&start_settle_ms"

* release of the switches, where SETN passes VCM after SETTLE has fallen
meas tran topen when v(setn)=0 rise=1 from=$&trelease
let hold_ms = 1000*(topen - trelease)
echo "hold_ms = $&hold_ms"

* chain and electrode when the switches open
meas tran inner_sum find inner at=$&topen
meas tran in_open find v(in) at=$&topen
let inner_charge_fc = 1e15*ac1.cnode*inner_sum
let inner_charge_mv = 1000*ac1.cnode*inner_sum/200f
let in_open_uv = 1e6*abs(in_open)
echo "inner_charge_fc = $&inner_charge_fc"
echo "inner_charge_mv = $&inner_charge_mv"
echo "in_open_uv = $&in_open_uv"
meas tran inn_open find v(xamp.inn) at=$&topen
let inner_max = 0
foreach node 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  meas tran inner_node find v(xamp.m1_$node) at=$&topen
  if abs(inner_node - inn_open) > inner_max
    let inner_max = abs(inner_node - inn_open)
  end
end
let inner_max_mv = 1000*inner_max
echo "inner_max_mv = $&inner_max_mv"

* time constant of the chain, from the decay of the charge that VG's return leaves on it while
* the switches hold both ends
let ta = trelease + 0.1*(topen - trelease)
let tb = trelease + 0.25*(topen - trelease)
meas tran inner_a find inner at=$&ta
meas tran inner_b find inner at=$&tb
if inner_a*inner_b > 0
  let chain_tau_ms = 1000*(tb - ta)/ln(inner_a/inner_b)
  echo "chain_tau_ms = $&chain_tau_ms"
end

* largest offset across M1 from the release to the end of the window
* The window must lie inside the run, or no figure is printed and the row fails.
let tend = topen + window
if tend le tstop
  let after = (time ge topen) and (time le tend)
  let delta_mv = 1000*vecmax(after*abs(offset))
  meas tran in_end find v(in) at=$&tend
  let in_end_uv = 1e6*in_end
  meas tran offset_end find offset at=$&tend
  let end_mv = 1000*offset_end
  echo "delta_mv = $&delta_mv"
  echo "end_mv = $&end_mv"
  echo "in_end_uv = $&in_end_uv"
end
.endc

.end
