set period 100.0
set io_delay [expr {0.2 * $period}]

# CLOCK
create_clock -name CLK -period $period [get_ports CLK]

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay $io_delay -clock CLK [all_inputs -no_clocks]
set_output_delay $io_delay -clock CLK [all_outputs]
set_load 0.01 [all_outputs]  ;# pF

# EXCEPTIONS
# RST_N clears the reset synchroniser at any time and its release is resynchronised, so only a
# one-period bound is kept and removal is not checked.
set_max_delay $period -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# TEST_EN is asynchronous and enters a two-flop synchroniser, so it keeps a one-period bound
# and no hold check.
set_max_delay $period -ignore_clock_latency -from [get_ports TEST_EN]
set_false_path -hold -from [get_ports TEST_EN]

# PD is asynchronous. It enters a two-flop synchroniser and also reaches RST, PLATE, SAMPLE and
# BUSY through gates, so that the channel is held at once, so both paths keep a one-period bound
# and no hold check.
set_max_delay $period -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]
