amp_ac: channel gain, high-pass and low-pass corners through the electrode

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
vsig tissue vcm dc 0 ac 1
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

.nodeset v(xamp.inn)=2.4 v(out)=2.4

.control
* A failed operating point must stop the run rather than fall back to a transient one.
optran 1 1 1 0 0 0

op
let delta_mv = 1000*abs(v(out)-v(xamp.inn))
echo "delta_mv = $&delta_mv"

ac dec 50 1m 1meg
meas ac peak_db max vdb(out)
let corner_db = peak_db - 3
meas ac hp_hz when vdb(out)=$&corner_db rise=1
meas ac lp_hz when vdb(out)=$&corner_db fall=last
echo "gain_db = $&peak_db"
set hp_first = "$&hp_hz"

* same bench at ten times the gmin
option gmin=1e-15
ac dec 50 1m 1meg
meas ac peak_gmin max vdb(out)
let corner_gmin = peak_gmin - 3
meas ac hp_gmin when vdb(out)=$&corner_gmin rise=1
let hp_gmin_pct = 100*abs(hp_gmin - $hp_first)/$hp_first
echo "hp_gmin_pct = $&hp_gmin_pct"
.endc

.end
