# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## DAC MSB settled in 0.8 ns at ss and -40 C

A 64-unit step on one top plate took about 0.8 ns to settle within 0.5 mV at ss, 1.08 V and -40 C, against a 0.25 ns budget. The pre-driver was a minimum inverter (0.3 um NMOS) driving the 12 um of gate of the MSB's reference inverter, so its output fell in 0.3 ns, and the 8 um PMOS then slewed the bottom plate over another 0.35 ns. The fix tapers each pre-driver to a third of its driver and widens the MSB driver to 24 um (PMOS) and 8 um (NMOS), scaling the others by two per bit. The step is now within 1 mV (a quarter LSB) 0.39 ns after the logic edge at ss and -40 C, 0.29 ns at tt and 0.23 ns at ff and 85 C, pre-driver included (scratch deck of one cdac with floating top plates, not a committed bench). The budget's 0.25 ns is still missed at ss, so the settling delay of the loop must cover 0.4 ns there, with the comparator's reset overlapping it.

## Co-simulated logic lost comparator decisions

With the d_cosim model's own delay at 1 ps, the logic missed 2 to 5 of about 4,400 comparator decisions in a digital-only test of the loop, and CLKC then stayed low until the deadline. With a 10 ps delay and a 10 ps maximum step none were lost, and with a 10 ps delay and a 50 ps step 38 of 3,895 were lost, with 2,006 'impossible delay' warnings. The cause is that the Verilator shim reports an output at the Verilog time at which it changed, which can lie before the end of the analog step that produced it, and an output scheduled less than one step ahead disturbs the inputs that follow in that step. The fix keeps the d_cosim delay at least as long as the transient's maximum step: both are 50 ps, and the wrapper takes the 50 ps (plus 25 ps to the bridge ramp's midpoint) off each path delay. That run lost none of 4,428 decisions, the same count as the 10 ps setting, and lets the whole-circuit run take steps five times longer.
