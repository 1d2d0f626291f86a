# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## DAC MSB settled in 0.8 ns at ss and -40 C

A 64-unit step on one top plate took about 0.8 ns to settle within 0.5 mV at ss, 1.08 V and -40 C, against a 0.25 ns budget. The pre-driver was a minimum inverter (0.3 um NMOS) driving the 12 um of gate of the MSB's reference inverter, so its output fell in 0.3 ns, and the 8 um PMOS then slewed the bottom plate over another 0.35 ns. The fix tapers each pre-driver to a third of its driver and widens the MSB driver to 24 um (PMOS) and 8 um (NMOS), scaling the others by two per bit. The step is now within 1 mV (a quarter LSB) 0.39 ns after the logic edge at ss and -40 C, 0.29 ns at tt and 0.23 ns at ff and 85 C, pre-driver included (scratch deck of one cdac with floating top plates, not a committed bench). The budget's 0.25 ns is still missed at ss, so the settling delay of the loop must cover 0.4 ns there, with the comparator's reset overlapping it.

## Co-simulated logic lost comparator decisions

The first co-simulation model carried each path's delay inside Verilator (compiled with timing). With the d_cosim model's own delay at 1 ps it missed 2 to 5 of about 4,400 comparator decisions in a digital-only test of the loop, and CLKC then stayed high until the deadline. Raising the d_cosim delay to the transient's 50 ps maximum step cleared the digital-only test (none of 4,428 lost), but the whole circuit at slow_cold still lost one rising comparator output at 241 ns, after which channel B never converted again (25 cut conversions, and a code named the wrong channel). The cause is that the shim reports an output at the Verilog time at which it changed and cannot take back Verilog events once the analog solver rejects a step, so an input that arrives in a step after an internal event can be dropped. The fix compiles the model without timing, so that it reacts to inputs at once, and applies each path's slow-corner delay outside it with XSPICE delay elements (rtl/tiadc_cosim.spice), which take part in the solver's backups. The slow_cold run then gave no cut conversion, eighth decisions within 13.3 ns of the sampling edge and 49.0 dB.

## Boosted-node devices over 1.6 V to bulk

The cascode of R3 fixes the drain-to-source and drain-to-gate voltages of the gate pull-downs, but with their bodies at VSS the cascode's drain to bulk and the bottom-plate switch's gate to bulk still reached about 2 V while tracking 0.85 V. Both now sit in the kit's isolated p-wells (isolbox), the cascode with its body at its source and the bottom-plate switch with its body on the bottom plate. The main switch's gate to bulk is the one pair above 1.6 V, as recorded (sfdr bench: vmax_bsw_v 1.41 V at tt, 1.45 V at slow_cold, 1.49 V at fast_hot).

## Pedestal grew when the bottom plate was pulled down at the edge

Pulling the bootstrap capacitor's bottom plate to ground on the sampling edge drew current from the 50 ohm input through the bottom-plate switch while the main switch was still on, which added 25 to 50 mV to the pedestal. The bottom plate is now pulled down four inverter stages after the edge, once the gate has fallen.

## Skew failed at slow_cold from length mismatch

The kit gives every MOS instance a length error of about 2 nm whatever its width, about 1.5 % of drive at 0.13 um. On the sampling edge the NAND's PMOS alone gave 0.8 ps sigma of skew, and the skew row read 3.02 ps at slow_cold. Splitting the NAND PMOS, the pull-down and the cascode into 1 um instances, and sharpening CLKS, brought it to 1.96 ps (skew bench, 20 samples).
