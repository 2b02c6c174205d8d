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

# Asynchronous inputs
# Each is taken in by a two-flop synchronizer, so one period bounds it.
set_max_delay $period -ignore_clock_latency -from $asynchronous
# A synchronizer's first stage has no hold requirement.
set_false_path -hold -from $asynchronous

# Static inputs
# Written before a conversion or held across load, so one period bounds them.
set_max_delay $period -ignore_clock_latency -from $static
# Held inputs have no hold requirement.
set_false_path -hold -from $static

# Outputs
# The system reads code on the falling edge of sample and the trim results
# after done, and coarse and fine set analog switches, all apart from the
# ring. A modest budget against the ring edge keeps the paths short.
set_output_delay -max 2.0 -clock ring_clk [all_outputs]
set_output_delay -min 0.0 -clock ring_clk [all_outputs]
