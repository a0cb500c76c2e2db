* cells of a bench
.subckt rf_bias VDDA VSS VBN VBP SD Q
X1 VBP VBP B3S1 VDDA sg13_hv_pmos w=20u l=2u ng=5
X2 B3S1 VBP VDDA VDDA sg13_hv_pmos w=20u l=2u ng=5
X3 VBN VBP VDDA VDDA sg13_hv_pmos w=4u l=2u
X4 VSS VBN R1S1 VSS sg13_hv_nmos w=20u l=2u ng=5
X5 R1S1 VBN VBN VSS sg13_hv_nmos w=20u l=2u ng=5
X6 SD VBN VSS VSS sg13_hv_nmos w=1u l=40u $ gate only on vbn
X7 Q Q VSS VSS sg13_hv_nmos w=2u l=40u
.ends rf_bias

.subckt rf_amp VDDA VSS INN VCM VBN
X1 FOLDB INN tail tail sg13_hv_nmos w=20u l=4u
X2 tail VBN ts VSS sg13_hv_nmos w=4u l=2u
X3 VSS VBN ts VSS sg13_hv_nmos w=4u l=2u
X9 VSS VBN ATAIL VSS sg13_hv_nmos w=4u l=2u
.ends rf_amp
