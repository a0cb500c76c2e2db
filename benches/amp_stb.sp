amp_stb: loop gain of the channel by the Tian probe

* supplies, common mode, ptat currents
vdd vdda 0 {vdd}
vsettle settledrive 0 0
rsettle settledrive settle 1k
vddd vddd 0 {vddd}
vcm vcm 0 2.4
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 vg 0 i=30p*(temper+273.15)/310.15

* electrode
.subckt electrode tissue site
rseries tissue mid 10k
cdl mid site 1.5n
rleak mid site 1g
.ends
vsig tissue vcm dc 0
xelectrode tissue in electrode

* bias loop and one channel
xbias vdda vddd 0 ir vcm settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias
* the power-up flag as after the first settle, a state that an operating point cannot tell apart
.nodeset v(xbias.f)=0
xamp vdda 0 in vcm vg vbn vbp vbnc vbpc setn setp out fb rf_amp

* three more channels' M1 gate area on VG, so the loop carries four channels
xm1b vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1c vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1d vcm vg vcm vcm sg13_hv_pmos w=1u l=40u

* next stage, deselected, column held by another channel
* The follower is not drawn, so a configuration of the drawn core takes its schematic from here.
.include cells/rf_follow.spice
xfollow vdda vddd 0 out 0 vbn vbp col rf_follow
vcol col 0 1.9

* loop broken between the OTA output and its feedback network
vstb fb out dc 0
iprobe 0 fb dc 0 ac 0

.nodeset v(xamp.inn)=2.4 v(out)=2.4
* inner nodes of M1, which the operating point otherwise loses at 0 C
.nodeset v(xamp.m1_1)=2.4 v(xamp.m1_2)=2.4 v(xamp.m1_3)=2.4 v(xamp.m1_4)=2.4 v(xamp.m1_5)=2.4 v(xamp.m1_6)=2.4 v(xamp.m1_7)=2.4 v(xamp.m1_8)=2.4 v(xamp.m1_9)=2.4 v(xamp.m1_10)=2.4 v(xamp.m1_11)=2.4 v(xamp.m1_12)=2.4 v(xamp.m1_13)=2.4 v(xamp.m1_14)=2.4 v(xamp.m1_15)=2.4 v(xamp.m1_16)=2.4 v(xamp.m1_17)=2.4 v(xamp.m1_18)=2.4 v(xamp.m1_19)=2.4

.control
optran 1 1 1 0 0 0

op
let delta_mv = 1000*abs(v(out)-v(xamp.inn))
echo "delta_mv = $&delta_mv"

* voltage injection
alter @vstb[acmag]=1
ac dec 50 1 100meg
let v_volt = v(fb)
let i_volt = vstb#branch

* current injection
alter @vstb[acmag]=0
alter iprobe acmag=1
ac dec 50 1 100meg
let v_curr = v(fb)
let i_curr = vstb#branch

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
