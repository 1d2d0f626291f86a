current_design tiadc_logic

# Bench clock
create_clock -name clk -period 10 [get_ports CLK]

# The comparator-ready loops get their clocks only once the tree of CLK is
# built, because a tree on them would put its buffers in every decision.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_clock -name ready_a -period 1.5 [get_ports {OUTA_P OUTA_N}]
  create_clock -name ready_b -period 1.5 [get_ports {OUTB_P OUTB_N}]
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The flow reads a copy of this file, so the parts generated beside it are
# found through LOGIC_SDC
set flow_dir [file dirname $::env(LOGIC_SDC)]

# Drivers and loads. The DAC bits, CLKC and the comparator outputs get theirs
# from runs of the analog cells.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]
source [file join $flow_dir analog_ports.sdc]

# A select rises up to 3 ns after a falling CLK and falls within 0.2 ns to 0.6 ns
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports {PHI_A PHI_B RST_N}]
set_input_delay -clock clk -clock_fall -max 3.0 -rise [get_ports {PHI_A PHI_B RST_N}]
set_input_delay -clock clk -clock_fall -max 0.6 -fall [get_ports {PHI_A PHI_B}]
set_input_delay -clock clk -clock_fall -max 3.0 -fall [get_ports RST_N]
set_input_delay -clock clk -min 0.0 [get_ports {OFFSET_A[*] OFFSET_B[*] TEST}]
set_input_delay -clock clk -max 2.0 [get_ports {OFFSET_A[*] OFFSET_B[*] TEST}]

set_output_delay -clock clk -min 0.0 [get_ports {DOUT[*] DOUT_B[*] DCH DVALID CUTS[*]}]
set_output_delay -clock clk -max 2.0 [get_ports {DOUT[*] DOUT_B[*] DCH DVALID CUTS[*]}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  # The code is read on the rising CLK 1.5 periods after its sampling edge,
  # and flow/reading_edge.tcl holds the slowest conversion recorded at
  # slow_hot. OpenSTA adds the capturing flop's CLK latency to a max delay,
  # so we take the latest CLK arrival at any flop off each bound, which leaves
  # the ready clocks' own latency in the path and gives the CLK tree no credit.
  source [file join $flow_dir reading_edge.tcl]
  set reading_edge_ns [expr {1.5 * [get_property [get_clocks clk] period]}]
  set clk_latency_ns 0.0
  foreach pin [all_registers -rise_clock clk -clock_pins] {
    set arrival [get_property $pin arrival_max_rise]
    if {![string is double -strict $arrival]} {
      error "no CLK arrival at [get_full_name $pin]"
    }
    set clk_latency_ns [expr {max($clk_latency_ns, $arrival)}]
  }

  # STA starts a ready clock at its driving cell's input, while the record
  # times the comparator output where it reaches the logic, so the cell's
  # earliest delay to any pin on the comparator outputs is given back
  set port_delay_ns inf
  foreach pin [get_pins -of_objects [get_nets {OUTA_P OUTA_N OUTB_P OUTB_N}] -filter "direction == input"] {
    set port_delay_ns [expr {min($port_delay_ns, [get_property $pin arrival_min_rise])}]
  }
  set last_bit_bound_ns [expr {$reading_edge_ns - $reading_edge_last_decision_ns - $clk_latency_ns + $port_delay_ns}]
  set upper_bits_bound_ns [expr {$reading_edge_ns - $reading_edge_seventh_decision_ns - $clk_latency_ns + $port_delay_ns}]

  # CLKC falls on either comparator output straight away, so its fall never
  # waits for the delay line. Its rise always waits for it, so the settling window is
  # timed through the delay line.
  set settle_outputs [get_pins -of_objects [get_cells -filter "name =~ *clock_gate.stage*.delay_cell" *] -filter "direction == output"]

  foreach {channel dac} {a A b B} {
    set clock ready_$channel
    set decisions [get_ports "OUT${dac}_P OUT${dac}_N"]
    set clkc [get_ports CLKC_$dac]

    # A DAC bit settles to a quarter LSB in 0.25 ns after its edge
    set_output_delay -clock $clock -min 0.0 [get_ports "D${dac}_P[*] D${dac}_N[*] DONE_$dac"]
    set_output_delay -clock $clock -max 0.25 [get_ports "D${dac}_P[*] D${dac}_N[*] DONE_$dac"]

    # CLKC is the ready clock itself on its way back to the comparator. Its
    # fall is the logic's share of each decision, and its rise after the
    # comparator's reset must come late enough for the DAC to settle at the
    # fast corner.
    set_output_delay -clock $clock 0.0 $clkc
    set_max_delay 0.5 -rise_from $decisions -fall_to $clkc
    set_false_path -fall_through $settle_outputs -fall_to $clkc
    set_max_delay 1.2 -fall_from $decisions -rise_to $clkc

    # The DAC settles 0.23 ns after its bit rises at fast_hot, and we allow
    # the bit to rise up to 0.17 ns after CLKC falls at the fast corner. The
    # comparator's outputs fall some time after CLKC, and its core clock rises
    # some time after CLKC, and both come off the window (a run of the
    # comparator, in analog_ports.sdc). flow.settling_margin_ns checks the
    # routed window itself.
    set settle_min_ns [expr {0.23 + 0.17 - $comparator_reset_ns - $comparator_clock_delay_ns}]
    set_min_delay $settle_min_ns -fall_from $decisions -rise_through $settle_outputs -rise_to $clkc

    # DONE rises on a decision and falls only through the clear, so its fall
    # never starts on a ready edge
    set done_flop [get_cells -regexp [format {channel_%s\.token\[0\]\$.*} $channel]]
    set_false_path -from [get_clocks $clock] -fall_through [get_pins -of_objects $done_flop -filter "direction == output"]

    # CLK and the ready loop are asynchronous, so each crossing gets a bound.
    # The DAC must be back at VREFN well before the channel samples, 5 ns
    # after the CLK edge that clears it. The code must reach the output stage
    # in what the slowest recorded conversion leaves before the reading edge.
    set_max_delay -ignore_clock_latency 2.5 -from [get_clocks clk] -to [get_clocks $clock]
    set_max_delay $last_bit_bound_ns -from [get_clocks $clock] -to [get_clocks clk]

    # The upper code bits and the pointer's upper positions change at the
    # seventh decision at the latest, so they get what the slowest recorded
    # seventh decision leaves. Only the last bit and DONE change at the eighth.
    set upper_bits [get_cells -regexp [format {channel_%s\.(dn\[[0-6]\]|token\[[2-8]\])\$.*} $channel]]
    set_max_delay $upper_bits_bound_ns -from $upper_bits -to [get_clocks clk]

    # The conversion starts on the falling CLK, and the first CLKC must not
    # rise before the switch has opened, 0.145 ns after that edge at
    # fast_hot. The hold exception below leaves CLKC out so that this bound is
    # checked.
    set_min_delay 0.3 -fall_from [get_clocks clk] -rise_to $clkc

    set_false_path -hold -from [get_clocks clk] -to [concat [all_registers -clock $clock] \
      [get_ports "D${dac}_P[*] D${dac}_N[*] DONE_$dac"]]
    set_false_path -hold -from [get_clocks $clock] -to [get_clocks clk]
  }

  # The reset is released while both channels are idle, and a channel
  # converts only after it has tracked
  set_false_path -from [get_ports RST_N] -to [get_clocks {ready_a ready_b}]
}
