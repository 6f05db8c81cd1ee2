# CLOCK
create_clock -name clk -period 25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 0.5 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Each output drives a few transistor gates, and the rest of its 20 fF is wire across the macro.
set inputs [get_ports {cmp pd start rst_n}]
set drive_outputs [get_ports {b[*] trk_req cmp_en}]
set soc_outputs [get_ports {code[*] valid ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# COMPARATOR
# The budgets count from the clock pin of the macro, because clkgen's latch clock and the
# drivers see the clock there. cmp can change from the falling edge (12.5 ns). The latch edge
# waits up to 7.6 ns after it for the summing nodes to settle (ss_hot), and the comparator and
# its SR latch decide within 3 ns of that edge, so cmp is settled by 23.0 ns.
set_input_delay -clock clk -max 23.0 [get_ports cmp]
set_input_delay -clock clk -min 12.5 [get_ports cmp]

# ANALOG OUTPUTS
# b, trk_req and cmp_en get 2 ns from the clock edge to the pins. The ramp bench on the
# extracted core at ss_hot (signoff sim, 2026-12-22), with the bridges' delay set to the
# sequencer's, gave 0.490 LSB at 1.0, 1.5 and 2.0 ns and 2.602 LSB at 2.6 ns, where one decision
# went wrong and the specification's 1.5 LSB was exceeded. boost keeps 3 ns, because it only raises
# the bias current, which settles over its 37 cycles.
set_output_delay -clock clk -max 23.0 $drive_outputs
set_output_delay -clock clk -max 22.0 [get_ports boost]
set_output_delay -clock clk -min 0.0 [get_ports {b[*] trk_req cmp_en boost}]

# SOC OUTPUTS
set_output_delay -clock clk -max 12.5 $soc_outputs
set_output_delay -clock clk -min 0.0 $soc_outputs

# ASYNCHRONOUS INPUTS
# pd and rst_n set the two-flop synchroniser directly, and start is sampled as it comes. Each
# keeps a bound on its own path delay in place of a clock relation, and has no hold check.
set asynchronous [get_ports {pd start rst_n}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
