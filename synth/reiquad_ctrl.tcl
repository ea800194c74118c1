yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/ctrl

# READ
# read_slang turns a latch with reset into a plain latch and feedback logic, which
# dfflibmap then maps to a latch without reset. read_verilog keeps the reset.
read_verilog -sv rtl/reiquad_ctrl.sv
read_liberty -lib $liberty
hierarchy -check -top reiquad_ctrl

# GENERIC SYNTHESIS
scratchpad -set proc.latches info
synth -top reiquad_ctrl -flatten

# KIT CELLS
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# CHECKS
select -assert-none {t:$*}
check -assert
tee -o $output/reiquad_ctrl.stat stat -liberty $liberty

# OUTPUT
write_verilog -noattr -noexpr $output/reiquad_ctrl.v
write_json $output/reiquad_ctrl.json
