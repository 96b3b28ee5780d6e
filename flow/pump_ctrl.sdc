# ----------------------------------------------------------------------------
# pump_ctrl.sdc   controller constraints at 40 MHz
# ----------------------------------------------------------------------------

# Clock
create_clock -name clk -period 25.0 [get_ports clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en dec vref_ok}]
set_load 0.030 [get_ports ckg]
set_load 0.010 [get_ports ready]

# DEC
# The comparator samples 4 to 6 ns after CLK falls and its SR latch holds
# DEC until the next decision. The DEC set-up row reads 2.7 ns at the clock
# gate at the slow corner, so DEC is taken to settle by 2.5 ns before CLK
# rises and never to move earlier than 2 ns after CLK falls.
set_input_delay -clock clk -max 22.5 [get_ports dec]
set_input_delay -clock clk -min 14.5 [get_ports dec]

# EN
# EN is asynchronous and reaches only the asynchronous clears. Its release
# is retimed by en_meta and en_sync, and the counter and READY wait for
# en_sync, so the recovery check is replaced by a one-period bound and the
# removal check is dropped.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay 25.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# VREF_OK
# The reference detector's output is asynchronous and is retimed by
# vref_meta and vref_sync before READY reads it.
set_input_delay -clock clk 0.0 [get_ports vref_ok]
set_false_path -from [get_ports vref_ok]

# READY
set_output_delay -clock clk -max 5.0 [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]

# CKG is the gated clock itself. The clocking block times its phases from
# it, so the port carries no output delay.
