.subckt rf_amp VDDA VSS IN VCM VG VBN VBP VBNC VBPC SETN SETP OUT FB

* input pair
* The pair sits in an isolated p-well on TAIL, inside an n-type isolation on VDDA. With its body
* in the substrate, XMI1's gate-to-bulk capacitance (1.11 pF in weak inversion) coupled VSS into INN.
XMI1 FOLDB INN TAIL TAIL sg13_hv_nmos w=400u l=4u ng=20 $ 1600 um2 for flicker, 2 uA in weak inversion
XMI2 FOLDA VCM TAIL TAIL sg13_hv_nmos w=400u l=4u ng=20 $ matches XMI1
XMTA TS VBN VSS VSS sg13_hv_nmos w=32u l=2u ng=8 $ eight VBN units, two long, 4 uA
XMTB TAIL VBN TS VSS sg13_hv_nmos w=32u l=2u ng=8 $ two long for a quarter of the flicker

* folding sources and cascodes
* Each folding source is four VBP-unit lengths in series, 3 uA at W/L 12. The 8 um channel
* cuts their flicker current by 16 against one 2 um device, which would dominate the noise.
XMP1A PA1 VBP VDDA VDDA sg13_hv_pmos w=96u l=2u ng=8 $ stack of four, 3 uA
XMP1B PA2 VBP PA1 VDDA sg13_hv_pmos w=96u l=2u ng=8 $ stack of four
XMP1C PA3 VBP PA2 VDDA sg13_hv_pmos w=96u l=2u ng=8 $ stack of four
XMP1D FOLDA VBP PA3 VDDA sg13_hv_pmos w=96u l=2u ng=8 $ stack of four
XMP2A PB1 VBP VDDA VDDA sg13_hv_pmos w=96u l=2u ng=8 $ matches XMP1A
XMP2B PB2 VBP PB1 VDDA sg13_hv_pmos w=96u l=2u ng=8 $ matches XMP1B
XMP2C PB3 VBP PB2 VDDA sg13_hv_pmos w=96u l=2u ng=8 $ matches XMP1C
XMP2D FOLDB VBP PB3 VDDA sg13_hv_pmos w=96u l=2u ng=8 $ matches XMP1D
XMPC1 X VBPC FOLDA VDDA sg13_hv_pmos w=8u l=2u ng=2 $ 1 uA fold, low VSG keeps FOLDA near VDDA
XMPC2 OUT VBPC FOLDB VDDA sg13_hv_pmos w=8u l=2u ng=2 $ matches XMPC1

* cascoded mirror load
XMNC1 X VBNC YA VSS sg13_hv_nmos w=4u l=2u $ 1 uA, cascode for gain
XMNC2 OUT VBNC YB VSS sg13_hv_nmos w=4u l=2u $ matches XMNC1
XMN1 YA X VSS VSS sg13_hv_nmos w=2u l=24u $ long for low gm and flicker
XMN2 YB X VSS VSS sg13_hv_nmos w=2u l=24u $ matches XMN1

* feedback network
* The network hangs on its own port FB, which the level above joins to OUT. The loop-gain
* testbench breaks the loop there.
* Every capacitor on INN has its MINUS plate there. The model's 55 mohm series resistor on PLUS
* would put femtoamperes of round-off into KCL at this tera-ohm node, which moves OUT - INN by 10 mV.
* C1 is thirty plates of 1.333 pF, because the kit's generator and MIM.g stop at 30 um a side.
XC1_01 IN INN cap_cmim w=29.76u l=29.76u $ 30 plates make C1 = 40.0 pF
XC1_02 IN INN cap_cmim w=29.76u l=29.76u
XC1_03 IN INN cap_cmim w=29.76u l=29.76u
XC1_04 IN INN cap_cmim w=29.76u l=29.76u
XC1_05 IN INN cap_cmim w=29.76u l=29.76u
XC1_06 IN INN cap_cmim w=29.76u l=29.76u
XC1_07 IN INN cap_cmim w=29.76u l=29.76u
XC1_08 IN INN cap_cmim w=29.76u l=29.76u
XC1_09 IN INN cap_cmim w=29.76u l=29.76u
XC1_10 IN INN cap_cmim w=29.76u l=29.76u
XC1_11 IN INN cap_cmim w=29.76u l=29.76u
XC1_12 IN INN cap_cmim w=29.76u l=29.76u
XC1_13 IN INN cap_cmim w=29.76u l=29.76u
XC1_14 IN INN cap_cmim w=29.76u l=29.76u
XC1_15 IN INN cap_cmim w=29.76u l=29.76u
XC1_16 IN INN cap_cmim w=29.76u l=29.76u
XC1_17 IN INN cap_cmim w=29.76u l=29.76u
XC1_18 IN INN cap_cmim w=29.76u l=29.76u
XC1_19 IN INN cap_cmim w=29.76u l=29.76u
XC1_20 IN INN cap_cmim w=29.76u l=29.76u
XC1_21 IN INN cap_cmim w=29.76u l=29.76u
XC1_22 IN INN cap_cmim w=29.76u l=29.76u
XC1_23 IN INN cap_cmim w=29.76u l=29.76u
XC1_24 IN INN cap_cmim w=29.76u l=29.76u
XC1_25 IN INN cap_cmim w=29.76u l=29.76u
XC1_26 IN INN cap_cmim w=29.76u l=29.76u
XC1_27 IN INN cap_cmim w=29.76u l=29.76u
XC1_28 IN INN cap_cmim w=29.76u l=29.76u
XC1_29 IN INN cap_cmim w=29.76u l=29.76u
XC1_30 IN INN cap_cmim w=29.76u l=29.76u
XC3 FB INN cap_cmim w=11.5u l=11.5u $ 200 fF for a gain of 200

* pseudo-resistor
* M1 is twenty M2 units in series, so both carry one channel geometry and the loop cancels the
* same threshold. Their common n-well sits on VCM, where the junctions of the inner diffusions
* have no bias and leak nothing into the chain.
XM1_01 FB VG M1_1 VCM sg13_hv_pmos w=1u l=2u $ M2 unit, 20 in series for a ratio of 400
XM1_02 M1_1 VG M1_2 VCM sg13_hv_pmos w=1u l=2u
XM1_03 M1_2 VG M1_3 VCM sg13_hv_pmos w=1u l=2u
XM1_04 M1_3 VG M1_4 VCM sg13_hv_pmos w=1u l=2u
XM1_05 M1_4 VG M1_5 VCM sg13_hv_pmos w=1u l=2u
XM1_06 M1_5 VG M1_6 VCM sg13_hv_pmos w=1u l=2u
XM1_07 M1_6 VG M1_7 VCM sg13_hv_pmos w=1u l=2u
XM1_08 M1_7 VG M1_8 VCM sg13_hv_pmos w=1u l=2u
XM1_09 M1_8 VG M1_9 VCM sg13_hv_pmos w=1u l=2u
XM1_10 M1_9 VG M1_10 VCM sg13_hv_pmos w=1u l=2u
XM1_11 M1_10 VG M1_11 VCM sg13_hv_pmos w=1u l=2u
XM1_12 M1_11 VG M1_12 VCM sg13_hv_pmos w=1u l=2u
XM1_13 M1_12 VG M1_13 VCM sg13_hv_pmos w=1u l=2u
XM1_14 M1_13 VG M1_14 VCM sg13_hv_pmos w=1u l=2u
XM1_15 M1_14 VG M1_15 VCM sg13_hv_pmos w=1u l=2u
XM1_16 M1_15 VG M1_16 VCM sg13_hv_pmos w=1u l=2u
XM1_17 M1_16 VG M1_17 VCM sg13_hv_pmos w=1u l=2u
XM1_18 M1_17 VG M1_18 VCM sg13_hv_pmos w=1u l=2u
XM1_19 M1_18 VG M1_19 VCM sg13_hv_pmos w=1u l=2u
XM1_20 M1_19 VG INN VCM sg13_hv_pmos w=1u l=2u

* fast settle
* SETN low closes XSW across C3. rf_bias raises SETN slowly through the switch's cut-off, so its
* channel charge returns through the still conducting switch, and only the overlap charge of
* the rest of the swing reaches INN. No device has both terminals on INN. SETP low closes XSWI
* from IN to VCM during the first settle after power-up only, which sets the electrode's charge
* whatever IN's parasitics. Both sit in M1's well on VCM, so their junctions carry no bias.
XSW FB SETN INN VCM sg13_hv_pmos w=0.3u l=0.4u $ narrow, its overlap charge sets the release step; at 0.15 um the generator breaks M1.b
XSWI IN SETP VCM VCM sg13_hv_pmos w=0.3u l=0.4u $ its charge lands on the electrode's 1.5 nF

* load
XCL1 OUT VSS cap_cmim w=30u l=30u $ three 1.35 pF plates, 4.06 pF, put the low-pass corner near 10 kHz
XCL2 OUT VSS cap_cmim w=30u l=30u
XCL3 OUT VSS cap_cmim w=30u l=30u

.ends
