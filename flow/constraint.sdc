current_design sar_logic

# Every budget counts from clk at the macro's pin, where the comparator's decision time is
# measured, so the ports are timed against the ideal clock and the tree's latency counts
# against the logic.
set period 31.25
set half [expr {$period / 2}]

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports comp]   ;# the SR latch
set_load 0.050 [get_ports {dac_p[*] dac_n[*]}]   ;# a size-8 dac_driver (44.5 fF at tt) and its wire
set_load 0.012 [get_ports sample]                ;# both bootstrapped switches
set_load 0.006 [get_ports conv_en_b]             ;# the compclk nor2
set_load 0.010 [get_ports {data[*] valid}]

# INPUTS
# comp changes only at a decision, which the decision_time row holds to 4 ns after clk falls.
set_input_delay -clock clk -clock_fall -max 4.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports comp]

# The tester drives trim_mode and the reset's release from its own clk edge.
set_input_delay -clock clk -max $half [get_ports {trim_mode rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {trim_mode rst_n}]

# OUTPUTS
# The DAC lines get 6 ns from clk rising. At ss_cold the DAC settling bench, with its
# flip-flops clocked 8 ns late so that the lines reached vdd/2 9 ns after clk, still left
# every step within 0.011 LSB of its final value at the evaluation edge, and the bench in
# the sign-off clocks them 5 ns late, at this limit.
set dac_lines 6.0
set_output_delay -clock clk -max [expr {$period - $dac_lines}] [get_ports {dac_p[*] dac_n[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {dac_p[*] dac_n[*]}]

# sample and conv_en_b must settle 1 ns ahead of the falling edge, so that compclk, the nor2
# of clk and conv_en_b, never glitches and the switch is open before the first decision.
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports {sample conv_en_b}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {sample conv_en_b}]

# The receiver reads data and valid at the next rising edge, and keeps half the cycle for
# its own route and setup.
set_output_delay -clock clk -max $half [get_ports {data[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {data[*] valid}]
