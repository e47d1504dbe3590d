# Synthesis of the sequencer to sg13g2_stdcell, run as: TMPDIR=/tmp yosys -c scripts/synth.tcl

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir build/synth

file mkdir $out_dir

# Read
# The Liberty goes in first as blackboxes, so the clock gate instance in the RTL
# resolves to the kit cell and survives synthesis untouched.
yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv --top sequencer

# Generic synthesis
yosys hierarchy -check -top sequencer
yosys synth -top sequencer -flatten
yosys tee -q -o $out_dir/sequencer_generic_stat.txt stat

# Map to kit cells
# Every flop is mapped to sg13g2_dfrbp_1, the flop whose pins the netlist test checks.
yosys dfflibmap -liberty $liberty -dont_use sg13g2_dfrbpq_*
yosys opt
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# Checks
# Any cell that is not a kit cell, an undriven net or a process left behind is an error.
yosys select -assert-none {t:$*}
yosys select -assert-none {t:* t:sg13g2_* %d}
yosys select -assert-count 1 t:sg13g2_lgcp_1
yosys check -assert

# Flop budget
# Each flop leaks about 30 nA at fast and the power-down row has no room for more, so
# the build stops above 14 flops, and the free-running clock reaches the two of the
# enable synchroniser only.
yosys select -assert-max 14 t:sg13g2_dfrbp_1
yosys select -assert-count 2 w:clk %co1 t:sg13g2_dfrbp_1 %i
yosys tee -o $out_dir/sequencer_stat.txt stat -liberty $liberty

# Write
yosys write_verilog -noattr $out_dir/sequencer.v
yosys write_json $out_dir/sequencer.json
