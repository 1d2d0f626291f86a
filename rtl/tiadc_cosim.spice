* Co-simulated SAR logic with a delay element on each output path

* The models (start_bridge, dac_path, word_path, done_path) and CLKC's two delays come from one of
* the delay tables, rtl/logic_delays_slow.spice or rtl/logic_delays_fast.spice, which the deck
* includes.
* The library is loaded from the run folder as tiadc_cosim.so.

.subckt tiadc_logic_cosim
+ CLK RST_N PHI_A PHI_B OUTA_P OUTA_N OUTB_P OUTB_N CLKC_A CLKC_B
+ DA_P0 DA_P1 DA_P2 DA_P3 DA_P4 DA_P5 DA_P6 DA_N0 DA_N1 DA_N2
+ DA_N3 DA_N4 DA_N5 DA_N6 DB_P0 DB_P1 DB_P2 DB_P3 DB_P4 DB_P5
+ DB_P6 DB_N0 DB_N1 DB_N2 DB_N3 DB_N4 DB_N5 DB_N6 DOUT0 DOUT1
+ DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DCH DVALID DONE_A DONE_B
+ CUTS0 CUTS1 CUTS2 CUTS3 CUTS4 CUTS5 CUTS6 CUTS7

* The bridges load nothing, so the routed logic's pins and wires go on the inputs here
* (cells/logic_loads.spice, which the deck includes)
XLOADS CLK RST_N PHI_A PHI_B OUTA_P OUTA_N OUTB_P OUTB_N 0 logic_loads

* CLK has its own bridge, whose fall delay (start_bridge) makes up for the start of a
* conversion taking longer than CLKC's settling rise
ABRIDGE_CLK [CLK] [d_clk_start] start_bridge
ABRIDGE_IN [RST_N PHI_A PHI_B OUTA_P OUTA_N OUTB_P OUTB_N]
+ [d_rst_n d_phi_a d_phi_b d_outa_p d_outa_n d_outb_p d_outb_n] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* A dac_bridge posts an analog breakpoint on every input change, so each step in which d_cosim
* runs the logic ends on an input event. Otherwise d_cosim runs every input queued in the step,
* and when one of them changes an output more than its delay before the step's end, it cuts the
* step short and drops the inputs queued within a third of that delay after it, whose new levels
* it has already recorded (a falling CLK 1.8 ps after a decision was lost so). The bridge's
* analog side drives nothing.
AMARK [d_clk_start d_rst_n d_phi_a d_phi_b d_outa_p d_outa_n d_outb_p d_outb_n]
+ [mark_clk mark_rst_n mark_phi_a mark_phi_b mark_outa_p mark_outa_n mark_outb_p mark_outb_n] input_mark
.model input_mark dac_bridge(out_low=0 out_high=1 t_rise=50e-12 t_fall=50e-12)

* One input vector and one output vector, in the order of tiadc_cosim
ALOGIC [d_clk_start d_rst_n d_phi_a d_phi_b d_outa_p d_outa_n d_outb_p d_outb_n]
+ [z_clkc_a z_clkc_b z_da_p0 z_da_p1 z_da_p2 z_da_p3 z_da_p4 z_da_p5 z_da_p6 z_da_n0 z_da_n1 z_da_n2 z_da_n3 z_da_n4 z_da_n5 z_da_n6 z_db_p0 z_db_p1 z_db_p2 z_db_p3 z_db_p4 z_db_p5 z_db_p6 z_db_n0 z_db_n1
+ z_db_n2 z_db_n3 z_db_n4 z_db_n5 z_db_n6 z_dout0 z_dout1 z_dout2 z_dout3 z_dout4 z_dout5 z_dout6 z_dout7 z_dch z_dvalid z_done_a z_done_b z_cuts0 z_cuts1 z_cuts2 z_cuts3 z_cuts4 z_cuts5 z_cuts6 z_cuts7] logic
.model logic d_cosim(simulation="./tiadc_cosim.so" delay=10e-12)

* CLKC. A d_buffer with a slow rise and a fast fall withdraws a queued rise when CLKC falls
* again before it arrives (a clear just after the comparator's reset), and XSPICE can bring a
* withdrawn edge back when it rejects an analog step, which once left a comparator clocked and
* latched for good. So each CLKC is a latch, set when CLKC delayed by its rise delay rises while
* CLKC delayed by its fall delay is high, and cleared when the latter falls. Each delay element
* has one delay for both edges and never withdraws an edge. The latch adds 2 ps to either.
ACLKC_RISE_A z_clkc_a r_clkc_a clkc_rise
ACLKC_FALL_A z_clkc_a f_clkc_a clkc_fall
ACLKC_A f_clkc_a r_clkc_a NULL ~f_clkc_a p_clkc_a NULL clkc_latch
ACLKC_RISE_B z_clkc_b r_clkc_b clkc_rise
ACLKC_FALL_B z_clkc_b f_clkc_b clkc_fall
ACLKC_B f_clkc_b r_clkc_b NULL ~f_clkc_b p_clkc_b NULL clkc_latch
.model clkc_rise d_buffer(rise_delay={clkc_rise_delay - 2e-12} fall_delay={clkc_rise_delay - 2e-12})
.model clkc_fall d_buffer(rise_delay={clkc_fall_delay - 2e-12} fall_delay={clkc_fall_delay - 2e-12})
.model clkc_latch d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)

* DAC bits
ADLY_DA_P0 z_da_p0 p_da_p0 dac_path
ADLY_DA_P1 z_da_p1 p_da_p1 dac_path
ADLY_DA_P2 z_da_p2 p_da_p2 dac_path
ADLY_DA_P3 z_da_p3 p_da_p3 dac_path
ADLY_DA_P4 z_da_p4 p_da_p4 dac_path
ADLY_DA_P5 z_da_p5 p_da_p5 dac_path
ADLY_DA_P6 z_da_p6 p_da_p6 dac_path
ADLY_DA_N0 z_da_n0 p_da_n0 dac_path
ADLY_DA_N1 z_da_n1 p_da_n1 dac_path
ADLY_DA_N2 z_da_n2 p_da_n2 dac_path
ADLY_DA_N3 z_da_n3 p_da_n3 dac_path
ADLY_DA_N4 z_da_n4 p_da_n4 dac_path
ADLY_DA_N5 z_da_n5 p_da_n5 dac_path
ADLY_DA_N6 z_da_n6 p_da_n6 dac_path
ADLY_DB_P0 z_db_p0 p_db_p0 dac_path
ADLY_DB_P1 z_db_p1 p_db_p1 dac_path
ADLY_DB_P2 z_db_p2 p_db_p2 dac_path
ADLY_DB_P3 z_db_p3 p_db_p3 dac_path
ADLY_DB_P4 z_db_p4 p_db_p4 dac_path
ADLY_DB_P5 z_db_p5 p_db_p5 dac_path
ADLY_DB_P6 z_db_p6 p_db_p6 dac_path
ADLY_DB_N0 z_db_n0 p_db_n0 dac_path
ADLY_DB_N1 z_db_n1 p_db_n1 dac_path
ADLY_DB_N2 z_db_n2 p_db_n2 dac_path
ADLY_DB_N3 z_db_n3 p_db_n3 dac_path
ADLY_DB_N4 z_db_n4 p_db_n4 dac_path
ADLY_DB_N5 z_db_n5 p_db_n5 dac_path
ADLY_DB_N6 z_db_n6 p_db_n6 dac_path

* Output words
ADLY_DOUT0 z_dout0 p_dout0 word_path
ADLY_DOUT1 z_dout1 p_dout1 word_path
ADLY_DOUT2 z_dout2 p_dout2 word_path
ADLY_DOUT3 z_dout3 p_dout3 word_path
ADLY_DOUT4 z_dout4 p_dout4 word_path
ADLY_DOUT5 z_dout5 p_dout5 word_path
ADLY_DOUT6 z_dout6 p_dout6 word_path
ADLY_DOUT7 z_dout7 p_dout7 word_path
ADLY_DCH z_dch p_dch word_path
ADLY_DVALID z_dvalid p_dvalid word_path
ADLY_CUTS0 z_cuts0 p_cuts0 word_path
ADLY_CUTS1 z_cuts1 p_cuts1 word_path
ADLY_CUTS2 z_cuts2 p_cuts2 word_path
ADLY_CUTS3 z_cuts3 p_cuts3 word_path
ADLY_CUTS4 z_cuts4 p_cuts4 word_path
ADLY_CUTS5 z_cuts5 p_cuts5 word_path
ADLY_CUTS6 z_cuts6 p_cuts6 word_path
ADLY_CUTS7 z_cuts7 p_cuts7 word_path

* DONE
ADLY_DONE_A z_done_a p_done_a done_path
ADLY_DONE_B z_done_b p_done_b done_path

ABRIDGE_OUT [p_clkc_a p_clkc_b p_da_p0 p_da_p1 p_da_p2 p_da_p3 p_da_p4 p_da_p5 p_da_p6 p_da_n0 p_da_n1 p_da_n2 p_da_n3 p_da_n4 p_da_n5 p_da_n6 p_db_p0 p_db_p1 p_db_p2 p_db_p3 p_db_p4 p_db_p5 p_db_p6 p_db_n0 p_db_n1
+ p_db_n2 p_db_n3 p_db_n4 p_db_n5 p_db_n6 p_dout0 p_dout1 p_dout2 p_dout3 p_dout4 p_dout5 p_dout6 p_dout7 p_dch p_dvalid p_done_a p_done_b p_cuts0 p_cuts1 p_cuts2 p_cuts3 p_cuts4 p_cuts5 p_cuts6 p_cuts7]
+ [CLKC_A CLKC_B DA_P0 DA_P1 DA_P2 DA_P3 DA_P4 DA_P5 DA_P6 DA_N0 DA_N1 DA_N2 DA_N3 DA_N4 DA_N5 DA_N6 DB_P0 DB_P1 DB_P2 DB_P3 DB_P4 DB_P5 DB_P6 DB_N0 DB_N1 DB_N2 DB_N3 DB_N4 DB_N5 DB_N6 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DCH DVALID DONE_A DONE_B CUTS0 CUTS1 CUTS2 CUTS3 CUTS4 CUTS5 CUTS6 CUTS7] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)
.ends tiadc_logic_cosim
