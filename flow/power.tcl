# Logic power of the routed logic at the typical corner, for benches/flow.py

source [file join [file dirname [info script]] load.tcl]

# Each channel decides eight times in its 20 ns cycle, and either comparator
# output rises on about half of the decisions, so each is a 5 ns clock on
# average. The OR that clocks the pointer then runs at twice that rate.
create_clock -name ready_a -period 5.0 [get_ports {OUTA_P OUTA_N}]
create_clock -name ready_b -period 5.0 [get_ports {OUTB_P OUTB_N}]
set_propagated_clock [all_clocks]

# Data nets switch 0.2 times a clock period, more than the codes and DAC
# bits do, which change once a conversion
set_power_activity -global -activity 0.2 -duty 0.5

report_power -digits 6
