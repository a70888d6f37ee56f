# BOBRA counter constraints

set clock_period 1000000.0

# 1 kHz bench clock
create_clock -name clock -period $clock_period [get_ports clock]

# Asynchronous inputs
# WAKE, RANGE and reset_n each enter through two flops of their own, so their first flops have
# no timed path.
set_input_delay 0 -clock clock [get_ports {wake range_high reset_n}]
set_false_path -from [get_ports {wake range_high reset_n}]

# Counts read in the clock domain
set_output_delay [expr {$clock_period * 0.2}] -clock clock [get_ports {count_low[*] count_high[*]}]
set_load 0.01 [all_outputs]
