# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## DAC MSB settled in 0.8 ns at ss and -40 C

A 64-unit step on one top plate took about 0.8 ns to settle within 0.5 mV at ss, 1.08 V and -40 C, against a 0.25 ns budget. The pre-driver was a minimum inverter (0.3 um NMOS) driving the 12 um of gate of the MSB's reference inverter, so its output fell in 0.3 ns, and the 8 um PMOS then slewed the bottom plate over another 0.35 ns. The fix tapers each pre-driver to a third of its driver and widens the MSB driver to 24 um (PMOS) and 8 um (NMOS), scaling the others by two per bit. The step is now within 1 mV (a quarter LSB) 0.39 ns after the logic edge at ss and -40 C, 0.29 ns at tt and 0.23 ns at ff and 85 C, pre-driver included (scratch deck of one cdac with floating top plates, not a committed bench). The budget's 0.25 ns is still missed at ss, so the settling delay of the loop must cover 0.4 ns there, with the comparator's reset overlapping it.

## Co-simulated logic lost comparator decisions

The first co-simulation model carried each path's delay inside Verilator (compiled with timing). With the d_cosim model's own delay at 1 ps it missed 2 to 5 of about 4,400 comparator decisions in a digital-only test of the loop, and CLKC then stayed high until the deadline. Raising the d_cosim delay to the transient's 50 ps maximum step cleared the digital-only test (none of 4,428 lost), but the whole circuit at slow_cold still lost one rising comparator output at 241 ns, after which channel B never converted again (25 cut conversions, and a code named the wrong channel). The cause is that the shim reports an output at the Verilog time at which it changed and cannot take back Verilog events once the analog solver rejects a step, so an input that arrives in a step after an internal event can be dropped. The fix compiles the model without timing, so that it reacts to inputs at once, and applies each path's slow-corner delay outside it with XSPICE delay elements (rtl/tiadc_cosim.spice), which take part in the solver's backups. The slow_cold run then gave no cut conversion, eighth decisions within 13.3 ns of the sampling edge and 49.0 dB.

## Boosted-node devices over 1.6 V to bulk

The cascode of R3 fixes the drain-to-source and drain-to-gate voltages of the gate pull-downs, but with their bodies at VSS the cascode's drain to bulk and the bottom-plate switch's gate to bulk still reached about 2 V while tracking 0.85 V. Both were first put in the kit's isolated p-wells (isolbox), the cascode with its body at its source and the bottom-plate switch with its body on the bottom plate. Magic's SG13G2 extraction has no isolbox device, so the drawn sampler could not be extracted with them. They are back on the substrate, and the cascodes' drain junction and the bottom-plate switch's inverted gate are recorded exceptions beside the main switch's gate to bulk. The stress bench prints them apart (1.96 V at fast_hot on the extracted sampler) and holds every other pair to 1.6 V (1.56 V at fast_hot).

## Offset bench metastable at zero input

The nominal comparator_offset run at slow_cold failed because the bisection's first step was exactly 0 V, and a comparator without mismatch stayed metastable through its 3 ns window. The search bounds now sit 0.01 LSB off centre, so no step lands on zero.

## Comparator common mode read high at the clock edge

The comparator bench first read its common mode at the CLKC edge and got 0.559 V against the applied 0.557 V, because the rising CLKC kicks both floating inputs up. It now reads the inputs at 1 ns, before the first edge.

## Skew sigma grew on the extracted sampler

Extraction raised the skew sigma at slow_hot from 0.53 ps on the schematic (bodies at VSS, no wire loads in the clock gate) to 0.89 ps, and mean plus 3 sigma from 1.74 to 2.83 ps. The extracted OFF net carries 30 fF against the schematic's estimate of 4 fF and CLKS about 66 fF against 20 fF, so the select edge is slower and every device's mismatch moves the instant more. The row still holds, with 0.17 ps of margin at slow_hot.

## Pedestal grew when the bottom plate was pulled down at the edge

Pulling the bootstrap capacitor's bottom plate to ground on the sampling edge drew current from the 50 ohm input through the bottom-plate switch while the main switch was still on, which added 25 to 50 mV to the pedestal. The bottom plate is now pulled down four inverter stages after the edge, once the gate has fallen.

## Skew failed at slow_cold from length mismatch

The kit gives every MOS instance a length error of about 2 nm whatever its width, about 1.5 % of drive at 0.13 um. On the sampling edge the NAND's PMOS alone gave 0.8 ps sigma of skew, and the skew row read 3.02 ps at slow_cold. Splitting the NAND PMOS, the pull-down and the cascode into 1 um instances, and sharpening CLKS, brought it to 1.96 ps (skew bench, 20 samples).

## Layout of the switch pair: opens and shorts found by LVS

The first extractions of the `bsw` layout found three connection faults. A substrate-tie strip in the inverter row overlapped the ON inverter's gate contact, which shorted OFF to VSS and extracted a false thick-oxide device. The ties under the device rows reached VSS only through the substrate. The GATE rail under the main switches ended 25 nm short of the last cascode's via and left it floating. The tie was moved 0.45 um down, the row ties got Metal3 links to the VSS trunk, and the rail was extended.

## Layout of the switch pair: DRC at minimum-size contacts

Without gate vias, the generator's bare gate contacts carry 0.26 x 0.16 um of Metal1, under the 0.09 um^2 minimum area, and Via1 pads 0.2 um wide on 0.2 um rails left short corner enclosures and 25 nm notches. Each gate contact now gets a 0.6 um Metal1 patch, the rails are 0.3 um tall with their vias inside, and the Metal2 bar over CASC moved 0.1 um off the VSS strips.

## Clock gate: devices off grid from integer division

The first clock gate extracted with shorts in most rows. Tcl's `$w / 2` divides integers when a width is written as a whole number, so a 3 um device was placed 0.5 um off and its drain diffusion merged with the n-tap strip. Widths are now made doubles before any arithmetic.

## Clock gate: the generator's own narrow devices fail DRC

At 0.3 um width the kit's MOS generator puts the gate contact's Metal1 within 0.18 um of the drain's (M1.b) and the two Via1 within 0.22 um (V1.b), and its pads are under minimum area. Devices under 0.45 um wide are now drawn without gate vias and with the poly contact moved out (`gate_to_polycont 0.26`), with pads of our own at minimum area.

## CLKS branches cannot be told apart in an RC extraction

Magic's RC extraction spread the 65 fF of CLKS evenly over four nodes, so its pieces say nothing about which channel's branch holds the capacitance. The symmetry figure now comes from a variant of the layout with CLKS cut at the driver's axis, extracted under build/symmetry.

## Hold nodes coupled to their own input through the wiring

On the first extracted sampler each top plate coupled about 2.9 fF more to its own input than to the other one (15.9 against 13.1 fF), because the TOP band ran beside the own input's band, that band also crossed the dummies' TOP strips, and the dummy fingers were not drawn as mirrors of the main ones. While a channel converts, the input keeps moving, so about 0.5 % of its change reached the held differential value. The whole converter fell from 49.0 to 46.6 dB at slow_cold and to 47.5 dB at slow_hot. The dummies are now mirrors of the main fingers, the TOP band runs between two full-length input bands, and the switch strips carry Metal2 only under their own band. Both couplings are now 7.42 fF, within 0.005 fF, and the next slow_hot run gave 51.0 dB. After the clock gate was redrawn the CI run gave 47.5 dB there, with no code more than 0.82 LSB off the fit, so the spread between these runs is that of a 64-code fit rather than a coupling.

## Input fingers left open after the bands moved

Moving the bands left the N side's own-input band below the ends of the input trunks, so four VINN fingers were open and LVS failed. The kit's MOS generator also puts the drain on the left and anchors a negative via coverage at the top end, and reading that backwards put Metal2 at the wrong strip ends. The trunks now reach the band, the coverage settings follow the generator's convention, and 25 % coverage keeps every Metal2 patch above its minimum area.

## Select edge slowed by the clock gate's wiring

On the extracted sampler the select fell 2.37 ns after the CLK edge at slow_hot against 1.05 ns on the schematic, which took about 1.3 ns from every conversion and left 0.3 ns to the 15 ns deadline (conversion_time 14.70 ns). The divider sat at one end of the clock gate and its delay chain and select drivers at the other, so DCLK, DCLK_N and TOGGLE ran the whole Metal2 channel (24 to 29 fF each) behind weak drivers. Moving the wires alone gave 1.97 ns. The slave latch, delay chain and select drivers now sit together, and seven drivers were resized (the delay inverters from l=0.5u to l=0.13u, the others about twice as wide), which brings the select to 1.24 ns (PHI_A) and 1.33 ns (PHI_B) and conversion_time at slow_hot to 13.82 ns. The select still falls 0.35 ns after CLKS at ff, 1.32 V and -40 C on the extracted sampler. On the schematic, which has no wire loads in the clock gate, that margin is 0.194 ns, under the 0.2 ns of the plan, so a schematic-only run of the sampler at that crossing is not a guide.

## Routed logic twice as slow as its hand-estimated delays

The first pass of the logic through the kit's flow gave path delays about twice those of the hand-estimated slow table (CLKC rise 1253 ps against 621, CLKC fall 669 against 276, DAC bit rise 924 against 535), and setup slack of -0.87 ns at the slow Liberty corner. With the routed table the whole converter at slow_hot cut every conversion (68 cut, 32 dB). Synthesis had put an OR, an inverter, a NAND4 and a NOR2 between the comparator outputs and CLKC, and the repair step buffered the ready net, which clocked the pointer and fed the delay line, so every decision paid for that net's whole fanout. The loop's few gates are now the kit's cells placed by hand under `ifdef SYNTHESIS` and kept by the flow (a NOR3 for CLKC, a NAND2 hold, the delay line fed by its own NOR2, the pointer clocked by its own OR2), the pointer is a one-hot token with no decode in front of the DAC-bit flops, and the offset correction is computed for both values of the last bit, which then selects through a mux in front of the DOUT flops. CLKC falls 180 ps after a decision at the slow corner, and a DAC bit rises after 525 ps. CLKC's rise stays near 0.95 ns, because the settling delay must still give the DAC its window at the fast corner, where the kit's cells are 2.2 to 2.6 times faster.

## Conversion past its deadline at slow_hot with the routed loop

With the rebuilt loop the eighth decision at slow_hot came 15.63 ns after the sampling edge (to DONE), against the 15 ns after which the channel tracks again. The conversion started when the select fell, which the clock gate makes 1.24 to 1.33 ns after the falling CLK at slow_hot. The clear now ends on the falling CLK itself: a flop copies the tracking flop on the falling CLK, so the clear still comes from flops only and STA times it as a path, and the select no longer enters it. A minimum delay of 0.3 ns from the falling CLK to CLKC's rise at the fast corner keeps the first decision after the switch has opened (0.145 ns after the edge at fast_hot), and comes out at 0.51 ns routed. The co-simulation first applied CLKC's settling rise to the first decision as well, which was 0.30 ns short of the routed start path at the slow corner, so the delay tables now carry a start delay that holds back the falling CLK into the logic by the difference. The figures after the fix are in the README.

## Spurious CLK edges from a delay element in front of d_cosim

The start delay was first an XSPICE d_buffer between CLK's input bridge and the co-simulated logic. In the CI run at slow_cold, channel A's conversion of the sample at 199 ns did not start until the next falling edge, and the code read out for channel B's sample at 189 ns was tagged as channel A's, which no path of the RTL can produce, and 9 conversions were cut. The same deck with the start delay in CLK's own adc_bridge, and the same deck without it, gave no cut conversion and every code under the right channel (eighth decision at 14.70 and 14.34 ns). The cause inside the simulator was not found. The delay now sits in the bridge (`start_bridge` in the delay tables).

## ORFS failed under a parallel make

CI calls `make -j 4 all`, and the flow's make inherited the job server and stopped with no rule for `2_1_floorplan.sdc`. The flow's own rules are not safe in parallel, so `flow/Makefile` runs it with one job.

## DAC share of the top plate under one half

The model's block runs read the DAC's bit weights on the extracted sampler, and at tt the seven bits add up to 0.478 V where 0.496 V was meant (the MSB 241 mV against 250 mV). The attenuation capacitor was sized against the schematic's estimated loads, and the extracted switch with its wiring and the comparator's input add more capacitance to each top plate than those estimates did, so the DAC holds about 0.48 of the top plate rather than 0.5. The converter's full scale is therefore about 0.98 V differential, and a -0.5 dBFS tone of 1.0 V full scale comes within 3.8 LSB of the ends of the code range rather than 7. The comparator's offset of 2.1 LSB at 3 sigma still fits, and the model bench's tester corrects it. No fix yet: trimming the attenuation capacitor to the extracted load would bring full scale back to 1.0 V, and would need every row rerun.

## Conversion time at slow_hot still at its deadline

The project's own row holds the time from a sampling edge to DONE after the eighth decision under 15 ns, where the channel tracks again and its code is read. With the routed logic it is missed at slow_hot, and three attempts are recorded here:

| Attempt | Change | conversion_time at slow_hot |
|---|---|---|
| 1 | the logic as synthesised and routed by the stock flow | every conversion cut (68 in the run), SINAD 32 dB |
| 2 | loop gates placed by hand, one-hot pointer, last bit selecting the corrected code | 15.63 ns, no cut conversion |
| 3 | conversion started on the sampling edge, with the start path's routed delay in the co-simulation | 15.04 ns, no cut conversion, SINAD 48.0 dB |
| 4 | the routed logic's load on every comparator output, the comparator's output and clock input stages, the first delay stage a buf_1, the model's decision time at the raised common mode | 15.01 ns in the CI run (14.97 ns before the last reroute), no cut conversion, SINAD 48.2 dB |

The fourth attempt carries the routed logic's load, which first cut every conversion, and wins back what it cost, but not the margin. Each decision at slow_hot costs about 1.4 ns of logic and comparator reset beside the comparator's own decision, and 1 ns of that is CLKC's rise through the settling delay. The settling delay is set by the fast corner, where the DAC needs 0.23 ns after its bit rises, and the kit's delay cells are 2.2 to 2.6 times slower at the slow Liberty corner than at the fast one, while the DAC settles only 1.7 times slower. Closing the row needs about 0.5 ns a conversion. The next steps in order of expected gain are a settling delay timed from the DAC bit's own edge rather than from the comparator's reset, faster DAC-bit flops with one delay stage, and a faster DAC at the fast corner; a trial of twice the DAC drivers settled more slowly behind the larger pre-drivers (0.29 ns against 0.26 ns at fast_hot, scratch deck), so that path needs the pre-drivers resized too. The row stays in `signoff/pending` with its best figure.

## Comparator outputs on the routed logic's load

Each comparator output clocks eight DAC-bit flops and feeds three loop gates, and the routed logic puts 44 to 52 fF on it, about a third of it wire (`cells/logic_loads.spice`). The comparator's outputs were a 1 um PMOS sourced from the opposite latch node and a 0.5 um NMOS, sized for the 4.5 fF that the benches typed. On the real load an output was still at 0.65 V at the end of CLKC's 0.3 ns low time at slow_cold, so the comparator bench failed, and a scratch run gave a decision of 1.18 ns and a reset of 0.35 ns. The comparator now has an output stage: the gated inverter drives a NAND with CLKC, which drops the outputs as soon as CLKC falls instead of after the latch has reset, and a driver with the output devices of the kit's inv_8. The `analog_ports` run of the flow maps that driver to the kit's buf_8 for STA.

## Comparator clock pin too heavy for the logic's NOR3

With the output stage's reset devices on CLKC, the comparator's clock pin drew 51 to 59 fF, where STA had assumed 25 fF. The logic drives CLKC from a nor3_2, whose PMOS stack adds about 7 ps a femtofarad at the slow corner, so every CLKC rise took about 0.5 ns. The comparator benches had hidden it, because they drove CLKC from an inverter sized like an inv_4. The benches and the block runs now drive CLKC from the kit's own nor3_2 netlist over the routed CLKC wire, and the comparator has a clock input stage: one small inverter on the pin (8.7 to 9.5 fF) feeding a driver for the latch core and one for the output NAND.

## Second decision read the wrong side

A first clock input stage with a 1 to 2 um pull-down on the core's clock turned the tail off slowly, which left up to 1.2 mV of kickback on the floating top plates, and at slow_hot the comparator bench's second decision came out on the wrong side. A 3 um pull-down keeps that error under 0.03 mV.

## Tail fault no longer measured

With the clock input stage, the planted fault of a 0.8 um tail switch no longer decided within CLKC's 1.6 ns high time, so the comparator_delay row read "not measured" instead of a measured miss. The bench now holds CLKC high for 2.4 ns, and the fault reads 1.68 ns against the row's 1.2 ns. The other corners' figures did not move.

## Co-simulation dropped an input that followed another

With a 55 % duty-cycle clock at slow_hot the logic ignored a CLK edge that came 40 ps after a comparator decision. A logging build of the Verilator shim showed the mechanism: CLK's bridge fell 1.76 ps after an OUTA_P event that changed the logic's outputs, d_cosim cut the analog step short to a third of its 10 ps delay after that event, and dropped the queued CLK event, whose new level it had already recorded, so the logic never saw it. A `dac_bridge` on the eight logic inputs (`input_mark` in `rtl/tiadc_cosim.spice`) now posts an analog breakpoint on every input event, so that each step ends on one input time and nothing is queued behind it. The `cosim_edges` bench puts decisions within 50 ps before and after every CLK edge and counts 0 missed edges of 456; without the breakpoints it counts 172 (`tests/faults/cosim_no_input_marks.patch`). The earlier entry on spurious CLK edges from a delay element in front of d_cosim is likely the same mechanism, though that was not shown.

## CLKC held high after a rejected analog step

Once the inputs were marked, the first 55 % run at slow_hot stalled: the logic raised CLKC_A and cleared it 0.47 ns later, yet the pin rose 0.5 ns after that and stayed high, so the comparator latched and every later code was 0x80. CLKC's d_buffer had a slow rise and a fast fall, so a clear just after the comparator's reset withdrew a rise already queued in it, and XSPICE can bring a withdrawn edge back when it rejects an analog step (read from the XSPICE sources; the rejection itself was not observed). Each CLKC is now a latch fed by two delay elements of one delay each for both edges, so that no element ever withdraws an edge. The same 55 % run then ended with every code tagged with the right channel and its cut conversions counted.

## Capture flops doubled the CLK tree

The first version of the reading edge's capture flops gave each of the 20 code bits a flop of its own, which doubled the CLK tree and added 70 ps to the start path at the slow corner. The channels' upper bits now share one set of flops, selected before the edge, which brings the start path back to within 33 ps of its earlier delay.

## Settling window at the fast corner after the clock input stage

The comparator's light clock pin made CLKC rise 0.18 ns sooner at the slow corner and about 0.07 ns sooner at the fast one, and the flow's minimum delay from the comparator's reset to CLKC's rise (0.33 ns, with a typed 0.07 ns reset) failed by 29 ps at the fast corner. The window the DAC has lasts until the comparator's core clock rises, which now comes 63 ps after the pin, and the outputs fall 121 ps after CLKC falls (both at ff, 1.32 V and -40 C, from the flow's `analog_ports` run). The minimum delay and the flow's settling margin now take both from that run, rounded down to 10 ps, and the first stage of the delay line is a buf_1 instead of a delay cell, which shortens CLKC's rise at the slow corner from 821 to 714 ps. The DAC's own 0.23 ns is still a typed figure.

## Model slower than the transistors once the loop was tight

With the real loads in place the whole converter at slow_hot made its eighth decision at most 14.27 ns after the sampling edge and cut nothing, but the noiseless model cut 59 of its conversions and the model_agreement row read 2 LSB. The block runs measured the comparator's decision time only at the first decision's common mode (0.56 V), while every later decision is made 0.12 to 0.24 V higher, because each DAC step lifts one top plate, and the NMOS pair decides about 60 ps faster there (0.97 against 0.91 ns at 1 mV at slow_hot). The block runs now add one comparator run per channel 0.2 V up, and the model moves its decision time towards that run's as the DAC bits it has set lift the common mode, up to the measured 0.2 V and no further. The same slow_hot run then gave no cut conversion in the model either, 15 of 64 codes one LSB off and none more.

## Reading edge's bound tighter than the loop

The bound from the ready clocks to CLK used to be typed from an eighth decision 13.8 ns after the edge, with `-ignore_clock_latency`. Taken from the slowest conversion of the slow_hot run on the merged design (14.27 ns) with no credit for the CLK tree, it leaves 0.51 ns at the slow Liberty corner for the last bit and DONE, which take 0.81 ns (the pointer's OR2, a token flop and the last bit's OR). The flow's setup slack reads -0.30 ns, and `flow_setup` stands in `signoff/pending` with that figure. Capturing the last bit's flop alone would take the OR out of one path, but DONE still runs through the pointer's OR2 and token flop, so the fix is a loop that ends about 0.3 ns earlier at slow_hot, which the conversion loop's next work brings.
