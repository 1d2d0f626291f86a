# Timing of the routed logic at one Liberty corner, for benches/flow.py and
# flow/delay_tables.py. Every figure goes out as a line of its own.

source [file join [file dirname [info script]] load.tcl]

# Slack with the SDC's derates
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay min_max -group_path_count 3 -format end

# The reading edge's record and the bounds that the SDC set from it
puts "reading_edge $reading_edge_last_decision_ns $reading_edge_seventh_decision_ns $clk_latency_ns $port_delay_ns $last_bit_bound_ns $upper_bits_bound_ns"

# CLKC's rise through the delay line, early, for the settling window
set settle [get_pins -of_objects [get_cells -filter "name =~ *clock_gate.stage*.delay_cell" *] -filter "direction == output"]
foreach port {CLKC_A CLKC_B} {
  puts "settle_rise $port"
  report_checks -path_delay min -through $settle -rise_to [get_ports $port] -format end -digits 4
}

# Arrivals at the analog ports, derated and then nominal. Asynchronous
# clears are timed as paths here, because the DAC bits fall through them.
set sta_preset_clear_arcs_enabled 1
set ports [get_ports {CLKC_A CLKC_B DA_* DB_* DONE_* DOUT* DCH DVALID CUTS*}]
foreach derate {derated nominal} {
  if {$derate == "nominal"} {
    set_timing_derate -early 1.0
    set_timing_derate -late 1.0
  }
  foreach port $ports {
    puts "arrivals $derate [get_name $port]"
    report_arrival -digits 4 $port
  }

  # STA starts a ready clock at the driving cell's input, so the cell's delay
  # sits between the clock edge and the nearest pin on the comparator output
  foreach port {OUTA_P OUTA_N OUTB_P OUTB_N} {
    set nearest {}
    foreach property {arrival_min_rise arrival_max_rise arrival_min_fall arrival_max_fall} {
      set values {}
      foreach pin [get_pins -of_objects [get_nets $port] -filter "direction == input"] {
        lappend values [get_property $pin $property]
      }
      lappend nearest [tcl::mathfunc::min {*}$values]
    }
    puts "port_delay $derate $port $nearest"
  }
}
foreach clock {clk ready_a ready_b} {
  puts "waveform $clock [get_property [get_clocks $clock] period]"
}
