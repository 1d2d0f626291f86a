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

# Each channel decides eight times in its 20 ns cycle. The ready clocks are
# redefined at that rate on both comparator outputs, which counts every
# decision on both sides and so bounds the flops' clock power from above.
create_clock -name ready_a -period 2.5 [get_ports {OUTA_P OUTA_N}]
create_clock -name ready_b -period 2.5 [get_ports {OUTB_P OUTB_N}]
set_propagated_clock [all_clocks]

# Data nets switch 0.2 times every 2.5 ns, more than the codes and DAC bits do
set_power_activity -global -activity 0.2 -duty 0.5

report_power -digits 6
