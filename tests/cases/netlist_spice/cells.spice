* two cells in the kit's pin style, outputs first and supplies last
.subckt tiny_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends

.subckt tiny_dff Q Q_N CLK
+ D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
