yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/seq

# kit cells as black boxes
read_liberty -lib $liberty
read_slang rtl/gusq_seq.sv --top gusq_seq

# map to the kit
synth -top gusq_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
stat -liberty $liberty

write_verilog -noattr build/seq/gusq_seq.v
write_json build/seq/gusq_seq.json
