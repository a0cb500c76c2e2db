follow_dc: rf_follow shift, leakage, switch resistance and break-before-make

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* bias lines from bench PTAT currents into the unit devices of the bias contract
BIBN vdda vbn I = 0.5u*(temper+273.15)/310.15
XMBN vbn vbn 0 0 sg13_hv_nmos w=2u l=2u $ VBN unit device
BIBP vbp 0 I = 0.5u*(temper+273.15)/310.15
XMBP vbp vbp vdda vdda sg13_hv_pmos w=4u l=2u $ VBP unit device

* inputs, channel 1 swept
VIN1 in1 0 1.7
VIN2 in2 0 2.4
VIN3 in3 0 1.05
VIN4 in4 0 2.4

* selects through 1 kohm with 2 ns edges, channel 1 selected
VSEL1 sel1s 0 PULSE({vddd} 0 1u 2n 2n 2u 4u)
VSEL2 sel2s 0 PULSE(0 {vddd} 1u 2n 2n 2u 4u)
RSEL1 sel1s sel1 1k
RSEL2 sel2s sel2 1k
RSEL3 0 sel3 1k
RSEL4 0 sel4 1k

* channels, with an ammeter in each supply and column branch
VSUP1 vdda vdda1 0
VSUP2 vdda vdda2 0
X1 vdda1 vddd 0 in1 sel1 vbn vbp col rf_follow
X2 vdda2 vddd 0 in2 sel2 vbn vbp col2 rf_follow
X3 vdda vddd 0 in3 sel3 vbn vbp col3 rf_follow
X4 vdda vddd 0 in4 sel4 vbn vbp col4 rf_follow
VLK2 col2 col 0
VLK3 col3 col 0
VLK4 col4 col 0

* column wire and test current for the switch resistance
cwire_col col 0 1p
ITEST 0 col 0

.control
op
let i_sel_ua = i(vsup1)*1e6
let i_desel_ua = i(vsup2)*1e6
let i_pmos_ua = i_sel_ua - i_desel_ua
let leak_col_pa = (i(vlk2) + i(vlk3) + i(vlk4))*1e12
print i_sel_ua i_desel_ua i_pmos_ua leak_col_pa

* headroom at both ends of the input range
alter vin1 dc = 1.05
op
let sink_margin_mv = (@n.x1.xmn2.nsg13_hv_nmos[vds] - @n.x1.xmn2.nsg13_hv_nmos[vdss])*1e3
let i_pmos_1v05_ua = (i(vsup1) - i(vsup2))*1e6
print sink_margin_mv i_pmos_1v05_ua
alter vin1 dc = 2.4
op
let source_margin_mv = (@n.x1.xmp3.nsg13_hv_pmos[vds] - @n.x1.xmp3.nsg13_hv_pmos[vdss])*1e3
let i_pmos_2v4_ua = (i(vsup1) - i(vsup2))*1e6
print source_margin_mv i_pmos_2v4_ua
alter vin1 dc = 1.7

* level shift over the input range
dc vin1 1.0 2.45 0.01
let shift = v(col) - v(in1)
meas dc shift_1v05 find shift at=1.05
meas dc shift_1v7 find shift at=1.7
meas dc shift_2v4 find shift at=2.4

* switch resistance from 1 uA pushed through SW2, which carries no other current
alter itest dc = 1u
dc vin1 1.0 2.45 0.01
let rsw = (v(col) - v(x1.ps))/1u
let sw2_ron_kohm = vecmax(rsw)/1e3
print sw2_ron_kohm
alter itest dc = 0

* break-before-make between channels 1 (1.05 V) and 2 (2.4 V)
* A switch counts as open once its gates are outside the column range (EN under 1.25 V, ENB over 2.6 V).
alter vin1 dc = 1.05
tran 0.5n 5u
meas tran off1n when v(x1.en)=1.25 fall=1
meas tran off1p when v(x1.enb)=2.6 rise=1
meas tran on2n when v(x2.en)=1.25 rise=1
meas tran on2p when v(x2.enb)=2.6 fall=1
meas tran off2n when v(x2.en)=1.25 fall=1
meas tran off2p when v(x2.enb)=2.6 rise=1
meas tran on1n when v(x1.en)=1.25 rise=1
meas tran on1p when v(x1.enb)=2.6 fall=1
compose on2 values on2n on2p
compose off1 values off1n off1p
compose on1 values on1n on1p
compose off2 values off2n off2p
compose gaps values vecmin(on2)-vecmax(off1) vecmin(on1)-vecmax(off2)
let bbm_gap_ns = vecmin(gaps)*1e9
print bbm_gap_ns

* column settling to 0.5 mV after each select edge
meas tran rise_final find v(col) at=2.95u
meas tran fall_final find v(col) at=4.95u
let late_rise = (time gt 1u) and (time lt 2.95u) and (abs(v(col) - rise_final) gt 0.5m)
let late_fall = (time gt 3u) and (time lt 4.95u) and (abs(v(col) - fall_final) gt 0.5m)
let col_settle_rise_ns = (vecmax(late_rise*time) - 1u)*1e9
let col_settle_fall_ns = (vecmax(late_fall*time) - 3u)*1e9
print col_settle_rise_ns col_settle_fall_ns
.endc
.end
