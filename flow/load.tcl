# Routed logic at one Liberty corner, from the files that the environment names

foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "[file tail [info script]]: $name is not set or not readable"
    exit 1
  }
}

# The SDC takes the routed CLK latency, so the parasitics come first
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
set ::env(LOGIC_SDC) $::env(FLOW_SDC)
read_sdc $::env(FLOW_SDC)
