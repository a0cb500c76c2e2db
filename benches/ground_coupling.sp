ground_coupling: the chip's ground and analog supply against VCM, referred to the channel's input

* The chip's ground is its own node, driven against bench ground. Every supply and current
* of the chip is referenced to it, while VCM comes from a stiff source on bench ground and
* the tissue sits on VCM through the electrode, as in the system.
vgnd vss 0 dc 0 ac 0
vdd vdda vss {vdd} ac 0
vsettle settledrive vss 0
rsettle settledrive settle 1k
vddd vddd vss {vddd}
vcm vcm 0 2.4
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 vg vss i=30p*(temper+273.15)/310.15

* VCM's current into each load, so that the channel's share is told from the bias loop's
vcmamp vcm vcm_amp 0
vcmbias vcm vcm_bias 0

* electrode
.subckt electrode tissue site
rseries tissue mid 10k
cdl mid site 1.5n
rleak mid site 1g
.ends
vsig tissue vcm dc 0 ac 1
xelectrode tissue in electrode

* bias loop and one channel
xbias vdda vddd vss ir vcm_bias settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias
* the power-up flag as after the first settle, a state that an operating point cannot tell apart
.nodeset v(xbias.f)=0
xamp vdda vss in vcm_amp vg vbn vbp vbnc vbpc setn setp out out rf_amp

* Magic extracts no well junction, so the kit's models stand in for the two that the channel
* adds: the input pair's isolbox (p-well on TAIL, isolation on VDDA, 97 x 48.45 um of nBuLay)
* and the n-well under C1 on VCM (190.8 x 162.3 um), both over the substrate.
xisolbox xamp.tail vdda vss isolbox w=97u l=48.45u
xshield vcm_amp vss ddnwpsub w=190.8u l=162.3u

* three more channels' M1 gate area on VG, so the loop carries four channels
xm1b vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1c vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1d vcm vg vcm vcm sg13_hv_pmos w=1u l=40u

* next stage, deselected, column held by another channel
.include cells/rf_follow.spice
xfollow vdda vddd vss out vss vbn vbp col rf_follow
vcol col vss 1.9

.nodeset v(xamp.inn)=2.4 v(out)=2.4
* inner nodes of M1, which the operating point otherwise loses at 0 C
.nodeset v(xamp.m1_1)=2.4 v(xamp.m1_2)=2.4 v(xamp.m1_3)=2.4 v(xamp.m1_4)=2.4 v(xamp.m1_5)=2.4 v(xamp.m1_6)=2.4 v(xamp.m1_7)=2.4 v(xamp.m1_8)=2.4 v(xamp.m1_9)=2.4 v(xamp.m1_10)=2.4 v(xamp.m1_11)=2.4 v(xamp.m1_12)=2.4 v(xamp.m1_13)=2.4 v(xamp.m1_14)=2.4 v(xamp.m1_15)=2.4 v(xamp.m1_16)=2.4 v(xamp.m1_17)=2.4 v(xamp.m1_18)=2.4 v(xamp.m1_19)=2.4

.control
optran 1 1 1 0 0 0

op
let delta_mv = 1000*abs(v(out)-v(xamp.inn))
echo "delta_mv = $&delta_mv"

* channel gain from the tissue
ac dec 1 1k 100k
let gain = abs(v(out) - v(vcm))
let gain_1k = gain[0]
let gain_100k = gain[2]
set gain_1k = "$&gain_1k"
set gain_100k = "$&gain_100k"
let gain_1k_db = 20*log10(gain_1k)
echo "gain_1k_db = $&gain_1k_db"

* chip ground against VCM
alter @vsig[acmag] = 0
alter @vgnd[acmag] = 1
ac dec 1 1k 100k
let error = abs(v(out) - v(vcm))
let ground = abs(v(vss))
let coupling = error[0]/($gain_1k*ground[0])
let coupling_db = 20*log10(coupling)
echo "coupling_db = $&coupling_db"

* VCM's load, from its current while the ground moves, as a capacitance at 1 kHz
* The channel's share is its own VCM pin and the tissue's return through vsig.
let swing = abs(v(vss) - v(vcm))
let channel = abs(i(vcmamp) - i(vsig))
let loop = abs(i(vcmbias))
let total = abs(i(vcm))
let omega = 2*pi*1e3
let vcm_load_pf = 1e12*channel[0]/(omega*swing[0])
let vcm_bias_pf = 1e12*loop[0]/(omega*swing[0])
let vcm_total_pf = 1e12*total[0]/(omega*swing[0])
echo "vcm_load_pf = $&vcm_load_pf"
echo "vcm_bias_pf = $&vcm_bias_pf"
echo "vcm_total_pf = $&vcm_total_pf"

* analog supply alone, referred by the channel's gain at the same frequency
alter @vgnd[acmag] = 0
alter @vdd[acmag] = 1
ac dec 1 1k 100k
let error = abs(v(out) - v(vcm))
let supply = abs(v(vdda) - v(vss))
let vdda_rejection_1k_db = 20*log10(error[0]/($gain_1k*supply[0]))
let vdda_rejection_100k_db = 20*log10(error[2]/($gain_100k*supply[2]))
echo "vdda_rejection_1k_db = $&vdda_rejection_1k_db"
echo "vdda_rejection_100k_db = $&vdda_rejection_100k_db"
.endc

.end
