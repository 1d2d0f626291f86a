* Hand-estimated slow table of an earlier logic, kept as a known answer for model/run.py
* Output-path delays of the co-simulated logic from the kit's slow Liberty
* (sg13g2_stdcell_slow_1p08V_125C) with estimated loads: 25 fF on CLKC, 10 fF on a DAC bit
* and 5 fF elsewhere. Each delay element takes 35 ps off its path, because d_cosim adds
* 10 ps and the output bridge's 50 ps ramp 25 ps to its midpoint.

* CLKC falls from OUTP or OUTN through nor2_1 and and3_2 (276 ps). It rises from both low
* through nor2_1, the dlygate4sd1_1 settling delay (241 ps) and and3_2 (415 ps more).
.model clkc_path d_buffer(rise_delay=621e-12 fall_delay=241e-12)

* A DAC bit rises from OUTP or OUTN through the buf_4 that clocks eight flops and dfrbp_1
* (535 ps). It falls after the rising CLK that starts tracking: buf_8 clock tree, tracking
* dfrbp_1, nand2_1, and2_1, buf_8 reset tree of 24 flops, dfrbp_1 RESET_B to Q (1417 ps).
.model dac_path d_buffer(rise_delay=500e-12 fall_delay=1382e-12)

* Output words from the rising CLK: buf_8 clock tree of about 40 flops and dfrbp_1
* (538 ps rising, 514 ps falling).
.model word_path d_buffer(rise_delay=503e-12 fall_delay=479e-12)

* DONE rises from OUTP or OUTN through or2_2, the buf_4 that clocks the pointer and dfrbp_1
* (641 ps). It falls with the clear, as a DAC bit does (1398 ps).
.model done_path d_buffer(rise_delay=606e-12 fall_delay=1363e-12)
.model start_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
