.subckt rf_amp VDDA VSS IN VCM VG S2 VBN VBP VBNC VBPC OUT

* input pair
XMI1 FB INN TAIL VSS sg13_hv_nmos w=400u l=4u ng=20 $ 1600 um2 for flicker, 2 uA in weak inversion
XMI2 FA VCM TAIL VSS sg13_hv_nmos w=400u l=4u ng=20 $ matches XMI1
XMT TAIL VBN VSS VSS sg13_hv_nmos w=16u l=2u ng=4 $ eight VBN units, 4 uA

* folding sources and cascodes
* Each folding source is four VBP-unit lengths in series, 3 uA at W/L 12. The 8 um channel
* cuts their flicker current by 16 against one 2 um device, which would dominate the noise.
XMP1A PA1 VBP VDDA VDDA sg13_hv_pmos w=96u l=2u ng=8 $ stack of four, 3 uA
XMP1B PA2 VBP PA1 VDDA sg13_hv_pmos w=96u l=2u ng=8 $ stack of four
XMP1C PA3 VBP PA2 VDDA sg13_hv_pmos w=96u l=2u ng=8 $ stack of four
XMP1D FA VBP PA3 VDDA sg13_hv_pmos w=96u l=2u ng=8 $ stack of four
XMP2A PB1 VBP VDDA VDDA sg13_hv_pmos w=96u l=2u ng=8 $ matches XMP1A
XMP2B PB2 VBP PB1 VDDA sg13_hv_pmos w=96u l=2u ng=8 $ matches XMP1B
XMP2C PB3 VBP PB2 VDDA sg13_hv_pmos w=96u l=2u ng=8 $ matches XMP1C
XMP2D FB VBP PB3 VDDA sg13_hv_pmos w=96u l=2u ng=8 $ matches XMP1D
XMPC1 X VBPC FA VDDA sg13_hv_pmos w=8u l=2u ng=2 $ 1 uA fold, low VSG keeps FA near VDDA
XMPC2 OTA VBPC FB VDDA sg13_hv_pmos w=8u l=2u ng=2 $ matches XMPC1

* cascoded mirror load
XMNC1 X VBNC YA VSS sg13_hv_nmos w=4u l=2u $ 1 uA, cascode for gain
XMNC2 OTA VBNC YB VSS sg13_hv_nmos w=4u l=2u $ matches XMNC1
XMN1 YA X VSS VSS sg13_hv_nmos w=2u l=24u $ long for low gm and flicker
XMN2 YB X VSS VSS sg13_hv_nmos w=2u l=24u $ matches XMN1

* A zero-volt probe splits the OTA output from its feedback network for the loop-gain
* testbench, and is a plain wire in every other run.
VSTB OUT OTA dc 0

* feedback network
* Every capacitor on INN has its MINUS plate there. The model's 55 mohm series resistor on PLUS
* would put femtoamperes of round-off into KCL at this tera-ohm node, which moves OUT - INN by 10 mV.
XC1A IN INN cap_cmim w=81.6u l=81.6u $ four 10 pF plates make C1 = 40 pF
XC1B IN INN cap_cmim w=81.6u l=81.6u $ part of C1
XC1C IN INN cap_cmim w=81.6u l=81.6u $ part of C1
XC1D IN INN cap_cmim w=81.6u l=81.6u $ part of C1
XC3 OUT INN cap_cmim w=11.5u l=11.5u $ 200 fF for a gain of 200
XM1 OUT VG INN S2 sg13_hv_pmos w=1u l=40u $ one M2 unit wide, 20 unit lengths long: ratio 400
XCL OUT VSS cap_cmim w=54.1u l=54.1u $ 4.4 pF puts the low-pass corner near 9.5 kHz

* wire estimates
cwire_out OUT VSS 30f
cwire_inn INN VSS 15f
cwire_vg VG VSS 20f

.ends
