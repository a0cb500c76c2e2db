.subckt rf_top VDDA VDDD VSS IR I1 VCM CLK RST_N IN1 IN2 IN3 IN4 AOUT SYNC

* shared bias
xbias VDDA VSS IR I1 VCM VG S2 VBN VBP VBNC VBPC rf_bias

* channels
xamp1 VDDA VSS IN1 VCM VG S2 VBN VBP VBNC VBPC OUT1 rf_amp
xamp2 VDDA VSS IN2 VCM VG S2 VBN VBP VBNC VBPC OUT2 rf_amp
xamp3 VDDA VSS IN3 VCM VG S2 VBN VBP VBNC VBPC OUT3 rf_amp
xamp4 VDDA VSS IN4 VCM VG S2 VBN VBP VBNC VBPC OUT4 rf_amp

xfollow1 VDDA VDDD VSS OUT1 SEL1 VBN VBP COL rf_follow
xfollow2 VDDA VDDD VSS OUT2 SEL2 VBN VBP COL rf_follow
xfollow3 VDDA VDDD VSS OUT3 SEL3 VBN VBP COL rf_follow
xfollow4 VDDA VDDD VSS OUT4 SEL4 VBN VBP COL rf_follow

* column and output
xbuf VDDA VSS VBN VBP COL AOUT rf_buf
xseq VDDD VSS CLK RST_N SEL1 SEL2 SEL3 SEL4 SYNC rf_seq

* wire estimates
cwire_col COL VSS 1p
cwire_vg VG VSS 40f
cwire_s2 S2 VSS 40f
cwire_sel1 SEL1 VSS 15f
cwire_sel2 SEL2 VSS 15f
cwire_sel3 SEL3 VSS 15f
cwire_sel4 SEL4 VSS 15f
cwire_aout AOUT VSS 50f

.ends rf_top
