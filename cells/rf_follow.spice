.subckt rf_follow VDDA VDDD VSS IN SEL VBN VBP COL

* nmos follower, body on source in its isolbox
XMN1 VDDA IN NF NF sg13_hv_nmos w=10u l=1u ng=2 $ wide so VGS stays near 0.62 V and the sink keeps 0.3 V at IN 1.05 V
XMN2 NF VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 $ four VBN units, 2 uA

* local pmos bias
* The 10 uA source mirrors a local diode fed from VBN instead of VBP. Switching it on and off
* moves about 0.7 pF of gate charge, which would kick the shared VBP line of every channel and
* take microseconds to recover through the 0.5 uA diode in rf_bias. VBP is therefore left unused.
XMN4 LBP VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=2 $ two VBN units, 1 uA
XMP4 LBP LBP VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2 $ local diode, two VBP units

* switched pmos follower, well on source
XMP3 PB LBP VDDA VDDA sg13_hv_pmos w=72u l=2u ng=18 $ nine diode widths, 10 uA because XMN4 runs at a higher VDS than the VBN diode
XSW1 PB ENB PS VDDA sg13_hv_pmos w=4u l=0.4u $ body on VDDA, so it drops up to 0.2 V at the low end, where XMP3 has volts to spare
XMP1 VSS NF PS PS sg13_hv_pmos w=16u l=1u ng=4 $ wider than the nmos follower so COL sits 0.2 V above IN

* column switch
XSW2N PS EN COL VSS sg13_hv_nmos w=4u l=0.45u $ carries the low end of the column
XSW2P PS ENB COL VDDA sg13_hv_pmos w=8u l=0.4u $ carries the high end of the column

* level shifter, low side
XINV SELB SEL VDDD VSS sg13g2_inv_1 $ smallest kit inverter, drives one pull-down

* level shifter latch
XMN5 LA SEL VSS VSS sg13_hv_nmos w=2u l=0.45u $ pulls down against the weak latch at 1.08 V
XMN6 LB SELB VSS VSS sg13_hv_nmos w=2u l=0.45u $ pulls down against the weak latch at 1.08 V
XMP5 LA LB VDDA VDDA sg13_hv_pmos w=0.3u l=6u $ weak so the pull-downs win at ss and 0 C, and slow so SW2 closes late
XMP6 LB LA VDDA VDDA sg13_hv_pmos w=0.3u l=6u $ weak so the pull-downs win at ss and 0 C, and slow so SW2 closes late

* switch drivers
* Both switch gates follow LB only. LB falls fast through its pull-down and rises slowly through
* the weak latch, so SW2 opens quickly and closes late, which keeps two channels off the column.
XMN7 ENB LB VSS VSS sg13_hv_nmos w=0.3u l=4u $ weak pull-down delays the closing edge
XMP7 ENB LB VDDA VDDA sg13_hv_pmos w=2u l=0.4u $ fast opening edge
XMN8 EN ENB VSS VSS sg13_hv_nmos w=2u l=0.45u $ fast opening edge
XMP8 EN ENB VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ drives the SW2 nmos gate

* wire estimates
cwire_nf NF VSS 10f
cwire_ps PS VSS 15f
cwire_en EN VSS 10f
cwire_enb ENB VSS 10f
cwire_col COL VSS 20f

.ends
