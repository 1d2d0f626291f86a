* Output-path delays of the co-simulated logic from the kit's fast Liberty
* (sg13g2_stdcell_fast_1p32V_m40C). Each path is the slow table's delay scaled by the ratio
* of the fast to the slow Liberty along the same cells, loads and input slews (0.41 to 0.45).
* As in the slow table, each delay element takes 35 ps off its path for d_cosim and the bridge.

* CLKC falls from OUTP or OUTN through nor2_1 and and3_2 (125 ps). It rises from both low
* through nor2_1, the dlygate4sd1_1 settling delay and and3_2 (272 ps). The DAC settles in
* the CLKC fall, the comparator's reset and this rise, less the DAC bit's rise: 164 ps plus
* the reset here, against 397 ps plus the reset in the slow table.
.model clkc_path d_buffer(rise_delay=237e-12 fall_delay=90e-12)

* A DAC bit rises from OUTP or OUTN through the buf_4 that clocks eight flops and dfrbp_1
* (233 ps). It falls after the rising CLK that starts tracking: buf_8 clock tree, tracking
* dfrbp_1, nand2_1, and2_1, buf_8 reset tree of 24 flops, dfrbp_1 RESET_B to Q (591 ps).
.model dac_path d_buffer(rise_delay=198e-12 fall_delay=556e-12)

* Output words from the rising CLK: buf_8 clock tree of about 40 flops and dfrbp_1
* (231 ps rising, 222 ps falling).
.model word_path d_buffer(rise_delay=196e-12 fall_delay=187e-12)

* DONE rises from OUTP or OUTN through or2_2, the buf_4 that clocks the pointer and dfrbp_1
* (276 ps). It falls with the clear, as a DAC bit does (583 ps).
.model done_path d_buffer(rise_delay=241e-12 fall_delay=548e-12)
