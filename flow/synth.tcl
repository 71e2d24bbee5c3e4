# =============================================================================
# synth.tcl  Sequencer synthesis to sky130_fd_sc_hd cells
# =============================================================================

yosys -import

set liberty $::env(LIBERTY)
set output  $::env(OUTPUT)

read_liberty -lib $liberty
read_slang rtl/seq.sv --top seq

synth -top seq -flatten
dfflibmap -liberty $liberty

# The low-power isolation cells need a second supply, which the macro lacks.
abc -liberty $liberty -dont_use *lpflow*

# One tie cell per constant bit, so that no two ports share a net.
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
check -assert

tee -o $output/stat.txt stat -liberty $liberty
write_json $output/seq.json
write_verilog -noattr $output/seq_syn.v
