# selection decoder: 25 MHz, lines latched by the drivers

# clock
create_clock -name clk -period 40.0 [get_ports clk]
# CLK arrives from an sg13g2_buf_2: 0.03 to 0.09 ns (20 to 80%) into 5 to 25 fF, ngspice at ss.
set_input_transition 0.09 [get_ports clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# host inputs, launched on the rising edge
set host_inputs [get_ports {code[*] test_en load sdi}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $host_inputs
# Half the period for the host's clock to output and wiring; the host holds its lines past the edge.
set_input_delay -clock clk -max 20.0 $host_inputs
set_input_delay -clock clk -min 0.0 $host_inputs

# reset
# RST_N is asynchronous and reaches only the synchroniser's clear pins, so it is not timed. The
# synchronised reset is timed as a path from CLK, by the flops' recovery and removal checks.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]
set_false_path -from [get_ports rst_n]
# The delay only gives the port a clock for check_setup; the false path keeps it out of timing.
set_input_delay -clock clk 0.0 [get_ports rst_n]

# host outputs, taken on the next rising edge
set host_outputs [get_ports {sdo order_ok}]
# Half the period for wiring and the host's setup; the host's hold ends at the edge.
set_output_delay -clock clk -max 20.0 $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs

# driver lines
set driver_lines [get_ports {unary[*] bin[*] tsel[*]}]
# The drivers' latch clock (sg13g2_buf_4 into 30 fF and 22 latch clock inputs) lags CLK at this
# pin (sg13g2_buf_2 into 5 to 25 fF) by 0.025 ns at least on the falling edge and 0.132 ns at
# most on the rising edge: ngspice, ss at 1.08 V and ff at 1.32 V, each at -40 and 125 C.
set driver_clock_min 0.02
set driver_clock_max 0.14
# A line's glitch that ends 60 ps after the falling edge's midpoint does not reach the latch's
# output at any corner, so the lines are due at the edge itself.
set latch_setup 0.0
# A line that falls 20 ps after the rising edge's midpoint is held at every corner (5 ps is not, at ss).
set latch_hold 0.02
# Settled before the latches open on the falling edge, unchanged until they close on the rising one.
set_output_delay -clock clk -clock_fall -max [expr {$latch_setup - $driver_clock_min}] $driver_lines
set_output_delay -clock clk -min [expr {-($driver_clock_max + $latch_hold)}] -add_delay $driver_lines

# loads
# wire estimate, of the order of the 30 fF clock net that spans all 22 drivers
set_load 0.02 [all_outputs]
