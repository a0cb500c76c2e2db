amp_stb: loop gain of the channel by the Tian probe

* supplies, common mode, ptat currents
vdd vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 2.4
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 i1 0 i=30p*(temper+273.15)/310.15

* electrode
.subckt electrode tissue site
rseries tissue mid 10k
cdl mid site 1.5n
rleak mid site 1g
.ends
vsig tissue vcm dc 0
xelectrode tissue in electrode

* bias loop and one channel
xbias vdda 0 ir i1 vcm vg s2 vbn vbp vbnc vbpc rf_bias
xamp vdda 0 in vcm vg s2 vbn vbp vbnc vbpc out rf_amp

* three more M1 gates on VG, so the loop carries four channels
xm1b vcm vg vcm s2 sg13_hv_pmos w=1u l=40u
xm1c vcm vg vcm s2 sg13_hv_pmos w=1u l=40u
xm1d vcm vg vcm s2 sg13_hv_pmos w=1u l=40u

* next stage, deselected, column held by another channel
xfollow vdda vddd 0 out 0 vbn vbp col rf_follow
vcol col 0 1.9

* probe current into OUT; the probe voltage is XAMP's VSTB, plus terminal on OUT
iprobe 0 out dc 0 ac 0

.nodeset v(xamp.inn)=2.4 v(out)=2.4

.control
optran 1 1 1 0 0 0

op
let delta_mv = 1000*abs(v(out)-v(xamp.inn))
echo "delta_mv = $&delta_mv"

* voltage injection
alter @v.xamp.vstb[acmag]=1
ac dec 50 1 100meg
let v_volt = v(out)
let i_volt = v.xamp.vstb#branch

* current injection
alter @v.xamp.vstb[acmag]=0
alter iprobe acmag=1
ac dec 50 1 100meg
let v_curr = v(out)
let i_curr = v.xamp.vstb#branch

* loop gain and its margin
let loop = -1/(1-1/(2*(ac1.i_volt*v_curr-ac1.v_volt*i_curr)+ac1.v_volt+i_curr))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_mag=1 fall=last
meas ac loop_phase find loop_deg at=ugf_hz
let pm_deg = 180 + loop_phase
echo "pm_deg = $&pm_deg"
.endc

.end
