yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $root/build/rf_seq
file mkdir $out

read_liberty -lib $liberty
read_slang $root/rtl/rf_seq.sv
hierarchy -check -top rf_seq
synth -top rf_seq -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants become tie cells, so the netlist has no literal 0 or 1
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
check -assert
stat -liberty $liberty

write_json $out/rf_seq.json
write_verilog -noattr $out/rf_seq.v
