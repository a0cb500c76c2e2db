.subckt rf_bias VDDA VSS IR I1 VCM VG S2 VBN VBP VBNC VBPC

* ir input, stacked diodes
XMR1 VBN VBN VSS VSS sg13_hv_nmos w=2u l=2u $ VBN unit, 0.5 uA
XMR2 IR IR VBN VSS sg13_hv_nmos w=2u l=2u $ cascode gate line, matches the copy cascodes

* ir copy into N
XMK1 NY VBN VSS VSS sg13_hv_nmos w=2u l=2u $ equal to XMR1, so the copy is 0.5 uA
XMK2 N IR NY VSS sg13_hv_nmos w=2u l=2u $ holds XMK1 at the VDS of XMR1

* vbp line
XMB1 BY VBN VSS VSS sg13_hv_nmos w=2u l=2u $ VBN unit, 0.5 uA
XMB2 VBP IR BY VSS sg13_hv_nmos w=2u l=2u $ cascode keeps the copy exact
XMB3 VBP VBP VDDA VDDA sg13_hv_pmos w=4u l=2u $ VBP unit, 0.5 uA

* cascode gate lines
XMB4 VBNC VBP VDDA VDDA sg13_hv_pmos w=4u l=2u $ VBP unit, 0.5 uA
XMB5 VBNC VBNC VSS VSS sg13_hv_nmos w=1u l=40u $ long diode puts VBNC a saturation voltage above the mirror VGS
XMB6 VBPC VBN VSS VSS sg13_hv_nmos w=2u l=2u $ VBN unit, 0.5 uA
XMB7 VBPC VBPC VDDA VDDA sg13_hv_pmos w=4u l=24u $ long diode leaves the folding stacks 0.3 V

* amplifier A, first stage
XMA1 AD1 N ATAIL VSS sg13_hv_nmos w=4u l=20u $ 80 um2 for offset, low gm keeps the loop slow
XMA2 AD2 VCM ATAIL VSS sg13_hv_nmos w=4u l=20u $ matches XMA1
XMA3 ATAIL VBN VSS VSS sg13_hv_nmos w=4u l=2u $ two VBN units, 1 uA
XMA4 AD1 AD1 VDDA VDDA sg13_hv_pmos w=8u l=8u $ long load, low gm for offset
XMA5 AD2 AD1 VDDA VDDA sg13_hv_pmos w=8u l=8u $ matches XMA4

* amplifier A, output stage
XMA6 AOUT AD2 VDDA VDDA sg13_hv_pmos w=24u l=8u ng=2 $ three loads wide for 1.5 uA at the load density
XMA7 AOUT VBN VSS VSS sg13_hv_nmos w=4u l=2u $ two VBN units, 1 uA
XCC AOUT CZ cap_cmim w=36.5u l=36.5u $ 2 pF Miller capacitor
XRZ CZ AD2 VSS rhigh w=0.5u l=25u $ about 1/gm of XMA6, cancels the right half-plane zero

* A zero-volt probe splits A from S2 for the loop-gain testbench, and is a plain wire in every other run.
VSTB S2 AOUT dc 0

* gate-bias core
XR S2 N VSS rhigh w=0.5u l=30.5u $ 97 kohm, R*IR near 2 VT
XM2A VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit, one of 20
XM2B VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2C VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2D VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2E VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2F VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2G VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2H VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2I VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2J VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2K VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2L VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2M VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2N VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2O VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2P VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2Q VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2R VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2S VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit
XM2T VG VG S2 S2 sg13_hv_pmos w=1u l=2u $ M2 unit

* SPICE can't give one net two port names, so a short silicide strap joins I1 to VG.
XRI1 I1 VG VSS rsil w=1u l=1u $ about 7 ohm

* wire estimates
cwire_vg VG VSS 30f
cwire_s2 S2 VSS 50f
cwire_n N VSS 10f

.ends
