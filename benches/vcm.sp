vcm: VCM's DC tolerance and the source impedance that VCM's driver may have

* The chip's ground is its own node, driven against bench ground. VCM reaches the chip from a
* stiff reference (ref) through rvcm, the largest source impedance that the datasheet allows
* VCM's driver at 1 kHz, and the tissue sits on the reference itself through the electrode, as
* the reference electrode does.
vgnd vss 0 dc 0 ac 0
vdd vdda vss {vdd}
vsettle settledrive vss 0
rsettle settledrive settle 1k
vddd vddd vss {vddd}
vref ref 0 dc 2.4
rvcm ref vcm 10k
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 vg vss i=30p*(temper+273.15)/310.15

* electrode
.subckt electrode tissue site
rseries tissue mid 10k
cdl mid site 1.5n
rleak mid site 1g
.ends
vsig tissue ref dc 0 ac 1
xelectrode tissue in electrode

* bias loop and one channel
xbias vdda vddd vss ir vcm settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias
* the power-up flag as after the first settle, a state that an operating point cannot tell apart
.nodeset v(xbias.f)=0
xamp vdda vss in vcm vg vbn vbp vbnc vbpc setn setp out out rf_amp

* well junctions that Magic does not extract, as in ground_coupling
xisolbox xamp.tail vdda vss isolbox w=97u l=48.45u
xshield vcm vss ddnwpsub w=190.8u l=162.3u

* fifteen more channels' shields on VCM, as one junction of their whole area
* The shield is most of a channel's load on VCM. Their perimeter and their input gates (about
* 0.2 pF a channel) are left out.
xshields vcm vss ddnwpsub w=190.8u l=2434.5u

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

* bias lines, whose stacked diodes the operating point can otherwise lose
.nodeset v(vbn)=0.7 v(vbp)={vdd-0.8}

.control
optran 1 1 1 0 0 0

* gain and high-pass corner with VCM 50 mV low and 50 mV high
foreach level 2.35 2.45
  alter vref dc = $level
  op
  let delta_mv = 1000*abs(v(out)-v(xamp.inn))
  echo "delta_mv = $&delta_mv"
  ac dec 50 1m 1meg
  meas ac peak_db max vdb(out)
  let corner_db = peak_db - 3
  meas ac hp_hz when vdb(out)=$&corner_db rise=1
  echo "gain_db = $&peak_db"
  echo "hp_hz = $&hp_hz"
end

* channel gain from the tissue at 1 kHz, VCM at 2.4 V
alter vref dc = 2.4
op
ac lin 1 1k 1k
let gain_1k = abs(v(out))
set gain_1k = "$&gain_1k"

* ground against the reference, VCM through its source impedance
* Each new value of rvcm would need an operating point of its own, which the femtoampere nodes
* of M1 and the settle timer do not always give, so the impedance stays fixed.
alter @vsig[acmag] = 0
alter @vgnd[acmag] = 1
ac lin 1 1k 1k
let coupling_db = 20*log10(abs(v(out))/($gain_1k*abs(v(vss))))
let vcm_swing_pct = 100*abs(v(vcm) - v(ref))/abs(v(vss))
echo "coupling_db = $&coupling_db"
echo "vcm_swing_pct = $&vcm_swing_pct"
.endc

.end
