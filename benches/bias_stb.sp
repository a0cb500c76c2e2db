bias_stb: loop gain around amplifier A by the Tian probe

* supplies, common mode, ptat currents
vdd vdda 0 {vdd}
vddd vddd 0 {vddd}
vsettle settledrive 0 0
rsettle settledrive settle 1k
vcm vcm 0 2.4
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 vg 0 i=30p*(temper+273.15)/310.15

* bias loop with four channels' M1 gate area on VG
xbias vdda vddd 0 ir vcm settle vg s2 sa vbn vbp vbnc vbpc setn setp rf_bias
* the power-up flag as after the first settle, a state that an operating point cannot tell apart
.nodeset v(xbias.f)=0
xm1a vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1b vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1c vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1d vcm vg vcm vcm sg13_hv_pmos w=1u l=40u

* four channels' wire estimates on the shared lines
cwire_vg_channels vg 0 80f
cwire_s2_channels s2 0 80f

* loop broken between A's output and S2
vstb s2 sa dc 0
iprobe 0 s2 dc 0 ac 0

.control
optran 1 1 1 0 0 0

* voltage injection
alter @vstb[acmag]=1
ac dec 50 1 1g
let v_volt = v(s2)
let i_volt = vstb#branch

* current injection
alter @vstb[acmag]=0
alter iprobe acmag=1
ac dec 50 1 1g
let v_curr = v(s2)
let i_curr = vstb#branch

* loop gain and its margin
let loop = -1/(1-1/(2*(ac1.i_volt*v_curr-ac1.v_volt*i_curr)+ac1.v_volt+i_curr))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find vdb(loop) at=1
meas ac ugf_hz when loop_mag=1 fall=last
meas ac loop_phase find loop_deg at=ugf_hz
let pm_deg = 180 + loop_phase
echo "pm_deg = $&pm_deg"
.endc

.end
