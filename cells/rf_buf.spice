.subckt rf_buf VDDA VSS VBN VBP IN OUT

* local bias
* The tail and output sink mirror a local 4 uA diode fed from VBP, and VBN is left unconnected.
* Their drains swing by up to 1.3 V and would kick the shared VBN line, which takes microseconds to recover.
XMB NB VBP VDDA VDDA sg13_hv_pmos w=32u l=2u ng=8 $ eight VBP units, 4 uA
XMD NB NB VSS VSS sg13_hv_nmos w=16u l=2u ng=8 $ eight units at VBN density, low impedance for the kicks

* input pair and mirror
XM1 D1 FB S1 VSS sg13_hv_nmos w=20u l=1u ng=2 $ low VGS leaves the tail 0.36 V at a 1.25 V input
XM2 D2 IN S2 VSS sg13_hv_nmos w=20u l=1u ng=2 $ matches XM1
XR1 S1 TAIL VSS rhigh w=1u l=2.5u $ 3.7 kohm degeneration takes gm1 to 0.1 mS for 3 MHz with 4 pF
XR2 S2 TAIL VSS rhigh w=1u l=2.5u $ matches XR1
XM3 D1 D1 VDDA VDDA sg13_hv_pmos w=10u l=1u $ same density as XM6, so D2 rests where XM6 needs
XM4 D2 D1 VDDA VDDA sg13_hv_pmos w=10u l=1u $ matches XM3
XM5 TAIL NB VSS VSS sg13_hv_nmos w=80u l=2u ng=40 $ 40 units, 20 uA

* output stage
XM6 OUT D2 VDDA VDDA sg13_hv_pmos w=70u l=1u ng=7 $ seven times XM4 at 70 uA, gm2 0.5 mS, saturated at 0.4 V for OUT 2.6 V on 3.0 V
XM7 OUT NB VSS VSS sg13_hv_nmos w=280u l=2u ng=140 $ 140 units, 70 uA

* miller compensation
XRZ D2 CZ VSS rhigh w=1u l=3.5u $ 5 kohm puts the zero in the left half plane near 13 MHz
XCC1 CZ OUT cap_cmim w=29.76u l=29.76u $ three 1.333 pF plates, 4 pF
XCC2 CZ OUT cap_cmim w=29.76u l=29.76u
XCC3 CZ OUT cap_cmim w=29.76u l=29.76u

* loop probe
* A 0 V source closes the unity-gain loop. buf_stb sets its AC magnitude to inject the Tian probe
* voltage, and it is a plain wire in every other analysis.
VLOOP FB OUT 0

* wire estimates
cwire_d2 D2 VSS 10f
cwire_out OUT VSS 30f
cwire_tail TAIL VSS 10f
cwire_nb NB VSS 20f

.ends
