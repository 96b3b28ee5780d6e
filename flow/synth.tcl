# ----------------------------------------------------------------------------
# synth.tcl   pump_ctrl to sky130_fd_sc_hd cells (yosys -c)
# ----------------------------------------------------------------------------

yosys -import

set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output  $::env(SYNTH_OUT)

read_liberty -lib $library
read_slang rtl/pump_ctrl.sv --top pump_ctrl

synth -top pump_ctrl -flatten
dfflibmap -liberty $library -dont_use *lpflow*
abc -liberty $library -dont_use *lpflow* -dont_use *probe*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $library

write_verilog -noattr $output.v
write_json $output.json
