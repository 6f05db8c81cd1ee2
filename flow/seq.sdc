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
set analog_outputs [get_ports {b[*] trk_req cmp_en boost}]
set soc_outputs [get_ports {code[*] valid ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# COMPARATOR
# The budgets count from the clock pin of the macro, because clkgen's latch clock and the
# drivers see the clock there. cmp can change from the falling edge (12.5 ns) and settles
# within the comparator's 8 ns plus 0.5 ns for its SR latch.
set_input_delay -clock clk -max 21.0 [get_ports cmp]
set_input_delay -clock clk -min 12.5 [get_ports cmp]

# ANALOG OUTPUTS
# The summing node must settle to 0.5 uA by the falling edge at 12.5 ns, and a 128 uA step at
# the 1.5 ns time constant takes 8.3 ns of it. Of the 4.2 ns left after the rising edge, 3 go to
# the sequencer up to its pins and 1.2 to the drivers and switches.
set_output_delay -clock clk -max 22.0 $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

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
