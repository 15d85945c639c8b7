# Sequencer synthesis to sky130_fd_sc_hd
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/synth
file mkdir $out

# Read the kit's cells as black boxes and the RTL
read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer

# Keep every register, so that CSEL_N is not merged into its CSEL twin and each output has its own flop
yosys proc
setattr -set keep 1 {t:$adff} {t:$adffe} {t:$aldff} {t:$dff} {t:$dffe}
synth -top sequencer -flatten

# Name each register after the net it drives
yosys rename -wire t:*DFF*

# Map registers and gates to the kit's cells
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean -purge

# Tie constants and buffer ports that share a net
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
check -assert
stat -liberty $liberty

write_verilog -noattr -noexpr $out/sequencer.v
write_json $out/sequencer.json

# Write the SPICE subcircuit in the kit's pin order
set kit_spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
puts [exec python3 synth/spice_netlist.py $out/sequencer.json $kit_spice $out/sequencer.spice]
