amp_noise: input-referred noise of the channel, 1 Hz to 10 kHz

* supplies, common mode, ptat currents
vdd vdda 0 {vdd}
vsettle settledrive 0 0
rsettle settledrive settle 1k
vddd vddd 0 {vddd}
vcm vcm 0 2.4
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 vg 0 i=30p*(temper+273.15)/310.15

* electrode, noiseless so that the figure is the front end's own
.subckt electrode tissue site
rseries tissue mid 10k noisy=0
cdl mid site 1.5n
rleak mid site 1g noisy=0
.ends
vsig tissue vcm dc 0 ac 1
xelectrode tissue in electrode

* bias loop and one channel
xbias vdda vddd 0 ir vcm settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias
* the power-up flag as after the first settle, a state that an operating point cannot tell apart
.nodeset v(xbias.f)=0
xamp vdda 0 in vcm vg vbn vbp vbnc vbpc setn setp out out rf_amp

* three more channels' M1 gate area on VG, so the loop carries four channels
xm1b vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1c vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1d vcm vg vcm vcm sg13_hv_pmos w=1u l=40u

* next stage, deselected, column held by another channel
* The follower is not drawn, so a configuration of the drawn core takes its schematic from here.
.include cells/rf_follow.spice
xfollow vdda vddd 0 out 0 vbn vbp col rf_follow
vcol col 0 1.9

.nodeset v(xamp.inn)=2.4 v(out)=2.4
* inner nodes of M1, which the operating point otherwise loses at 0 C
.nodeset v(xamp.m1_1)=2.4 v(xamp.m1_2)=2.4 v(xamp.m1_3)=2.4 v(xamp.m1_4)=2.4 v(xamp.m1_5)=2.4 v(xamp.m1_6)=2.4 v(xamp.m1_7)=2.4 v(xamp.m1_8)=2.4 v(xamp.m1_9)=2.4 v(xamp.m1_10)=2.4 v(xamp.m1_11)=2.4 v(xamp.m1_12)=2.4 v(xamp.m1_13)=2.4 v(xamp.m1_14)=2.4 v(xamp.m1_15)=2.4 v(xamp.m1_16)=2.4 v(xamp.m1_17)=2.4 v(xamp.m1_18)=2.4 v(xamp.m1_19)=2.4

.control
optran 1 1 1 0 0 0

* This is an estimate from .noise, which ngspice computes on the small-signal circuit only.
op
let delta_mv = 1000*abs(v(out)-v(xamp.inn))
echo "delta_mv = $&delta_mv"
noise v(out) vsig dec 20 1 10k 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata amp_noise.txt inoise_spectrum onoise_spectrum
setplot noise2
let vn_uv = 1e6*inoise_total
echo "vn_uv = $&vn_uv"

* every device's share, which the post-processing sums into the shared lines' share
set filetype=ascii
write noise_split.raw all
.endc

.end
