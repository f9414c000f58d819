# CLOCK
create_clock -name CLK -period 50 [get_ports CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# BENCH INPUTS
# The testbench drives them on the falling edge or 1 ns after the rising edge. LOCK is tied
# to a fuse and is timed as a request all the same.
set bench_inputs [get_ports {RD ADDR[*] SKEW[*] ENROL KEYRD LOCK MASK_IN[*]}]
set_input_delay -clock CLK -max 25 $bench_inputs
set_input_delay -clock CLK -min 1 $bench_inputs

# SENSE LATCH
# SA changes only when the latch decides, within 5 ns of the falling edge.
set_input_delay -clock CLK -clock_fall -max 10 [get_ports SA]
set_input_delay -clock CLK -clock_fall -min 0 [get_ports SA]

# ENABLE AND RESET
# EN and RST_N are asynchronous, and the synchroniser takes their release while the core
# clock stays gated, so they keep a bound on their delay and no hold check.
set async_inputs [get_ports {EN RST_N}]
set_input_delay -clock CLK 0 $async_inputs
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# OUTPUTS TO THE CORE
# Word lines, mux selects and the trim code settle within 10 ns of the rising edge. LCLK is
# a gated copy of CLK, not data, so it gets no output delay.
set core_outputs [get_ports {NORM SKP SKN WL[*] WLR CODE[*] CAL DOUT DVALID CAL_DONE TRIM[*]}]
set_output_delay -clock CLK -max 40 $core_outputs
set_output_delay -clock CLK -min 0 $core_outputs
