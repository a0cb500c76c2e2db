buffer step into the sample capacitor

* supplies
vdd vdda 0 {vdd}
vddd vddd 0 {vddd}
vsettle settledrive 0 0
rsettle settledrive settle 1k
vbuf vdda_buf 0 {vdd}

* shared bias
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 vg 0 i=30p*(temper+273.15)/310.15
vcm vcm 0 2.4
xbias vdda vddd 0 ir vcm settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias
* the power-up flag as after the first settle, a state that an operating point cannot tell apart
.nodeset v(xbias.f)=0

* column-like source, 50 ns edges
vcol src 0 dc 2.55 pwl(0 2.55 1u 2.55 1.05u 1.25 5u 1.25 5.05u 2.55 9u 2.55)
rcol src col 5k
ccol col 0 1p

* buffer, sample switch and capacitor
xbuf vdda_buf 0 vbn vbp col aout rf_buf
rsw aout samp 100
csamp samp 0 10p

.control
save v(vdda_buf) v(aout) v(col) v(xbuf.tail) i(vbuf)

* dc error over the column range
dc vcol 1.25 1.25 1
let error_1v25_mv = 1000*(v(aout) - v(col))
let tail_vds_v = v(xbuf.tail)
print error_1v25_mv tail_vds_v
dc vcol 1.9 1.9 1
let offset_mv = 1000*(v(aout) - v(col))
print offset_mv
dc vcol 2.6 2.6 1
let error_2v6_mv = 1000*(v(aout) - v(col))
let out_vsd_v = v(vdda_buf) - v(aout)
print error_2v6_mv out_vsd_v

* operating point before the transient
op
if abs(v(aout) - v(col)) > 0.01
  echo "operating point failed"
  quit 1
end

tran 0.5n 9u 0 1n

* settling from the start of each source edge to within 0.5 mV of the level at the end of the dwell
meas tran low avg v(aout) from=4.8u to=5u
meas tran high avg v(aout) from=8.8u to=9u
let error = abs(v(aout) - low)
meas tran t_fall when error=0.5m cross=last from=1u to=5u
let error = abs(v(aout) - high)
meas tran t_rise when error=0.5m cross=last from=5u to=9u
let settle_fall_us = (t_fall - 1u)*1e6
let settle_rise_us = (t_rise - 5u)*1e6

* slew between 20 and 80 % of the 1.3 V step
meas tran f20 when v(aout)=2.29 fall=1
meas tran f80 when v(aout)=1.51 fall=1
meas tran r20 when v(aout)=1.51 rise=1
meas tran r80 when v(aout)=2.29 rise=1
let slew_fall_vus = 0.78/(f80 - f20)/1e6
let slew_rise_vus = 0.78/(r80 - r20)/1e6

* supply current of the buffer
meas tran idd_rest avg i(vbuf) from=4u to=5u
meas tran idd_mean avg i(vbuf) from=1u to=9u
let idd_ua = -idd_rest*1e6
let idd_mean_ua = -idd_mean*1e6

print settle_fall_us settle_rise_us slew_fall_vus slew_rise_vus idd_ua idd_mean_ua
.endc
.end
