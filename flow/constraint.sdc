# ===========================================================================
# constraint.sdc  Timing constraints of dayspike_digital
# ===========================================================================

current_design dayspike_digital

# ---------------------------------------------------------------------------
# Ring clock
# ---------------------------------------------------------------------------
# The high phase is cut to 5.2 ns. The capture and code registers take the
# falling edge, so the 13-bit difference settles in the high phase, and the
# fastest ring to be met (76 MHz at 40% duty) has a high phase of 5.26 ns.
set period 12.5

create_clock -name ring_clk -period $period -waveform {0 5.2} [get_ports ring_clk]
set_clock_uncertainty -setup 0.2  [get_clocks ring_clk]
set_clock_uncertainty -hold  0.05 [get_clocks ring_clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set asynchronous [get_ports {rst_n sample sign start load}]
set static       [get_ports {target[*] coarse_in[*] fine_in[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay 0.0 -clock ring_clk $asynchronous
set_input_delay 0.0 -clock ring_clk $static

# These inputs enter two-flop synchronizers (rst_n only releases through
# one). They keep a bound of one period and have no hold check.
set_max_delay $period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# target is written before a conversion starts, and coarse_in and fine_in are
# held while load passes its synchronizer. They keep the same bound.
set_max_delay $period -ignore_clock_latency -from $static
set_false_path -hold -from $static

# The system reads code on the falling edge of sample and the trim results
# after done, both apart from the ring, and coarse and fine set analog
# switches. A modest budget against the ring edge keeps the paths short.
set_output_delay -max 2.0 -clock ring_clk [all_outputs]
set_output_delay -min 0.0 -clock ring_clk [all_outputs]
