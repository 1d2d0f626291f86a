# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## DAC MSB settled in 0.8 ns at ss and -40 C

A 64-unit step on one top plate took about 0.8 ns to settle within 0.5 mV at ss, 1.08 V and -40 C, against a 0.25 ns budget. The pre-driver was a minimum inverter (0.3 um NMOS) driving the 12 um of gate of the MSB's reference inverter, so its output fell in 0.3 ns, and the 8 um PMOS then slewed the bottom plate over another 0.35 ns. The fix tapers each pre-driver to a third of its driver and widens the MSB driver to 24 um (PMOS) and 8 um (NMOS), scaling the others by two per bit. The step is now within 1 mV (a quarter LSB) 0.39 ns after the logic edge at ss and -40 C, 0.29 ns at tt and 0.23 ns at ff and 85 C, pre-driver included (scratch deck of one cdac with floating top plates, not a committed bench). The budget's 0.25 ns is still missed at ss, so the settling delay of the loop must cover 0.4 ns there, with the comparator's reset overlapping it.

## Co-simulated logic lost comparator decisions

With the d_cosim model's own delay at 1 ps, the logic missed 2 to 5 of about 4,400 comparator decisions in a digital-only test of the loop, and CLKC then stayed low until the deadline. With a 10 ps delay and a 10 ps maximum step none were lost, and with a 10 ps delay and a 50 ps step 38 of 3,895 were lost, with 2,006 'impossible delay' warnings. The cause is that the Verilator shim reports an output at the Verilog time at which it changed, which can lie before the end of the analog step that produced it, and an output scheduled less than one step ahead disturbs the inputs that follow in that step. The fix keeps the d_cosim delay at least as long as the transient's maximum step: both are 50 ps, and the wrapper takes the 50 ps (plus 25 ps to the bridge ramp's midpoint) off each path delay. That run lost none of 4,428 decisions, the same count as the 10 ps setting, and lets the whole-circuit run take steps five times longer.

## Both comparator outputs rose

With plain output inverters both latch nodes fall together before they split, so the losing output reached 0.5 V at tt and passed VDD/2 at fast_hot, which would have fired the logic's ready OR early. A cross-coupled NOR output still let the loser reach 0.44 V and cost more energy. Each output's pull-up PMOS now takes its source from the opposite latch node, so an output rises only once the latch has split by more than a threshold. The loser now peaks at 0.014 V (comparator bench, every corner).

## Second comparator decision followed the first

With a 0.3 ns reset at slow_cold the latch nodes still differed by 25 mV at the next CLKC edge, so a reversed 1 mV input lost to the memory of the previous decision. PMOS equalisers across both node pairs fixed it, but it failed again at slow_hot with a 0.9 V common mode, because the drain nodes also recharge the tail through the input pair. A 2 um drain-node equaliser and a 1.5 um latch-node equaliser fixed that. The comparator bench now makes the second decision against the first, 0.3 ns after it.

## Comparator bench's top plates drifted

With 1 Gohm bias resistors, gate leakage raised the floating top plates by 20 mV at fast_hot. 10 Mohm holds them.
