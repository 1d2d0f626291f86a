# Capacitance that the routed logic puts on each net it takes from the analog core

source [file join [file dirname [info script]] load.tcl]

foreach port {OUTA_P OUTA_N OUTB_P OUTB_N CLK RST_N PHI_A PHI_B CLKC_A CLKC_B} {
  report_net -digits 5 $port
}
