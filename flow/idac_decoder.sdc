# selection decoder: 25 MHz, lines captured by the drivers on the falling edge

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
# The drivers capture on the falling CLK edge. Their clock (idac_clkbuf into the 22 slices) lags
# CLK at this pin (sg13g2_buf_2 with 20 fF) by 0.159 to 0.377 ns on the falling edge, and the far
# slice's own inverted clock by 0.250 to 0.616 ns: benches/clock_delay.sp in ngspice with the
# slices extracted from their layout, ss at 1.08 V and 125 C, ff at 1.32 V and -40 C.
set driver_clock_min 0.15
set driver_clock_max 0.62
# The register's setup is 0.06 to 0.23 ns and its hold -0.20 to -0.06 ns at the slice's falling
# edge (slice bench at tt, slow and fast); both are rounded up, and no hold is credited.
set register_setup 0.25
set register_hold 0.0
# Settled before the falling edge that captures them, and held past the falling edge before it,
# half a clock ahead of their launch.
set_output_delay -clock clk -clock_fall -max [expr {$register_setup - $driver_clock_min}] $driver_lines
set_output_delay -clock clk -clock_fall -min [expr {-($driver_clock_max + $register_hold)}] $driver_lines

# loads
# wire estimate, of the order of the 30 fF clock net that spans all 22 drivers
set_load 0.02 [all_outputs]
