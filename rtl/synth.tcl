# motbiq decoder synthesis

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir [lindex $argv 0]

# Read the source
read_slang rtl/motbiq_ctrl.sv
read_liberty -lib $liberty
hierarchy -check -top motbiq_ctrl

# Map to the stdcells
synth -top motbiq_ctrl -flatten
abc -liberty $liberty
opt_clean -purge

# Tie constants and buffer port aliases
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
yosys rename -enumerate -pattern u% t:*
check -assert
stat -liberty $liberty

# Write the netlists
write_verilog -noattr $out_dir/motbiq_ctrl.v
write_json $out_dir/motbiq_ctrl.json
