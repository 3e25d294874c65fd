# Yosys synthesis of the bias sequencer to sg13g2_stdcell (yosys -c)

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/seq
cd $root
file mkdir $out

# Kit cells as black boxes
# The clock gate is instantiated in the RTL and must survive as a cell.
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/pp_seq.sv
yosys hierarchy -check -top pp_seq

# Generic synthesis
yosys synth -top pp_seq -flatten

# Technology mapping
yosys dfflibmap -liberty $liberty
# dfflibmap puts a pd inverter on every flop, and opt merges them into one.
yosys opt -purge
yosys abc -liberty $liberty
yosys opt_clean -purge

# Constants from tie cells
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

yosys check -assert
yosys stat -liberty $liberty
yosys select pp_seq
yosys write_verilog -noattr -selected $out/pp_seq.v
yosys write_json -selected $out/pp_seq.json
