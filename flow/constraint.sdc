current_design gaybo_cal_fsm

# CLOCK
# ph1 at 10 MHz with 200 ps edges
create_clock -name ph1 -period 100 [get_ports clk]
set_input_transition 0.2 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks ph1]
set_clock_uncertainty -hold 0.05 [get_clocks ph1]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR
# The StrongARM fires on ph2, 49 ns after ph1 rises, and its NOR latch holds cmp otherwise.
set_input_delay -clock ph1 -min 49 [get_ports cmp]
set_input_delay -clock ph1 -max 56 [get_ports cmp]
set_input_transition 0.5 [get_ports cmp]

# PINS
# test comes from the host with ph1, and is read once after reset release
set_input_delay -clock ph1 -min 0 [get_ports test]
set_input_delay -clock ph1 -max 20 [get_ports test]
set_input_transition 0.5 [get_ports test]

# Reset is asynchronous and only reaches the synchroniser, so its release keeps a bound
# and no hold check.
set_input_delay -clock ph1 0 [get_ports rst_n]
set_input_transition 0.5 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# The clock generator gates cal, ota_rst and cmp_en with ph2, and the trim switches settle
# during the trial: every output is due 9 ns ahead of ph2.
set_output_delay -clock ph1 -max 60 [all_outputs]
set_output_delay -clock ph1 -min 0 [all_outputs]
# trim: a W/L 8/0.35 switch gate, an inverter and wire; the rest: a few gate inputs and wire
set_load 0.04 [get_ports {trim[*]}]
set_load 0.02 [get_ports {cal ota_rst}]
set_load 0.01 [get_ports cmp_en]
set_load 0.05 [get_ports ready]
