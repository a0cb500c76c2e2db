.subckt rf_top VDDA VDDD VSS IR I1 VCM SETTLE CLK RST_N IN1 IN2 IN3 IN4 AOUT SYNC

* shared bias
* The gate line of every M1 is the I1 pin itself, since I1 is drawn from it.
xbias VDDA VDDD VSS IR VCM SETTLE I1 S2 S2 VBN VBP VBNC VBPC SETN SETP rf_bias

* channels
xamp1 VDDA VSS IN1 VCM I1 VBN VBP VBNC VBPC SETN SETP OUT1 OUT1 rf_amp
xamp2 VDDA VSS IN2 VCM I1 VBN VBP VBNC VBPC SETN SETP OUT2 OUT2 rf_amp
xamp3 VDDA VSS IN3 VCM I1 VBN VBP VBNC VBPC SETN SETP OUT3 OUT3 rf_amp
xamp4 VDDA VSS IN4 VCM I1 VBN VBP VBNC VBPC SETN SETP OUT4 OUT4 rf_amp

xfollow1 VDDA VDDD VSS OUT1 SEL1 VBN VBP COL rf_follow
xfollow2 VDDA VDDD VSS OUT2 SEL2 VBN VBP COL rf_follow
xfollow3 VDDA VDDD VSS OUT3 SEL3 VBN VBP COL rf_follow
xfollow4 VDDA VDDD VSS OUT4 SEL4 VBN VBP COL rf_follow

* column and output
xbuf VDDA VSS VBN VBP COL AOUT rf_buf
xseq VDDD VSS CLK RST_N SEL1 SEL2 SEL3 SEL4 SYNC rf_seq

* wire estimates
cwire_col COL VSS 1p
cwire_vg I1 VSS 40f
cwire_s2 S2 VSS 40f
cwire_sel1 SEL1 VSS 15f
cwire_sel2 SEL2 VSS 15f
cwire_sel3 SEL3 VSS 15f
cwire_sel4 SEL4 VSS 15f
cwire_aout AOUT VSS 50f

.ends rf_top
