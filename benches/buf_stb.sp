buffer loop gain by the Tian probe

* supplies
vdd vdda 0 {vdd}
vddd vddd 0 {vddd}
vsettle settledrive 0 0
rsettle settledrive settle 1k

* shared bias
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 vg 0 i=30p*(temper+273.15)/310.15
vcm vcm 0 2.4
xbias vdda vddd 0 ir vcm settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias
* the power-up flag as after the first settle, a state that an operating point cannot tell apart
.nodeset v(xbias.f)=0

* column-like source at mid-range
vcol src 0 1.9
rcol src col 5k
ccol col 0 1p

* buffer, sample switch and capacitor
xbuf vdda 0 vbn vbp col aout rf_buf
rsw aout samp 100
csamp samp 0 10p

* probe current into the driven side of the loop
iprobe 0 aout dc 0 ac 0

.control
save v(aout) v(col) v(xbuf.fb) i(v.xbuf.vloop)

op
if abs(v(aout) - v(col)) > 0.01
  echo "operating point failed"
  quit 1
end

* voltage injection in series with the loop
alter v.xbuf.vloop acmag=1
ac dec 50 1k 1g
let loop_v = -v(aout)/v(xbuf.fb)
set voltage_plot = $curplot

* current injection at the output
alter v.xbuf.vloop acmag=0
alter iprobe acmag=1
ac dec 50 1k 1g
let loop_i = (1 + i(v.xbuf.vloop))/(-i(v.xbuf.vloop))

* loop gain from both injections
let loop_v = {$voltage_plot}.loop_v
let loop = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
let dc_gain_db = loop_db[0]
print pm_deg ugf_mhz dc_gain_db
.endc
.end
