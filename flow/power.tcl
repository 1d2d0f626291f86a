# Logic power of the routed logic at the typical corner, for benches/flow.py

foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "power.tcl: $name is not set or not readable"
    exit 1
  }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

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
