# gieskewguard datasheet

gieskewguard is a two-way time-interleaved 8-bit SAR ADC on IHP SG13G2. It converts a 1.0 V peak-to-peak differential input around 0.6 V at 100 MS/s aggregate from a 1.2 V supply, with a reference of 1.0 V from outside. Both channels are sampled by the falling edge of one 100 MHz clock, passed to both bootstrapped switches on a single drawn net (CLKS), and the channel selects only choose which switch tracks. The skew between the channels is therefore set by a few matched devices and the symmetry of that net, not by two clock paths.

Each channel tracks for one 5 ns high phase and converts in the 15 ns that follow, with a top-plate-sampled binary capacitor DAC (monotonic switching), a StrongARM comparator and an asynchronous SAR controller. The logic subtracts a signed offset from each channel's code, interleaves the codes on one output bus, and in TEST mode gives both channels' raw codes side by side for a production tester.

## Operation

A channel's conversion starts on the falling CLK that samples it and must end before its next tracking phase, 15 ns later. On every rising CLK the channel whose select is high starts tracking, and the code it converted since its previous sampling edge is captured. It leaves on DOUT on the next rising CLK, offset corrected, with DCH naming the channel, so a code leaves 25 ns after its sampling edge. The last bit and the end of the conversion each enter exactly one flop on the capturing edge, so a decision that lands on that edge costs at most one LSB or a counted cut, never a corrupt word. Code 128 is the middle of the range. The DAC was sized for 1.0 V full scale (3.906 mV an LSB), but it holds about 0.48 of the top plate once the extracted switch loads it, so the full scale is 0.97 to 0.99 V over the corners.

While RST_N is low, CLKS is held low and the selects are held with PHI_A low. RST_N is released on a falling CLK. A channel converts only once it has tracked since reset, so the first codes after reset are zero with DVALID low.

With TEST high, DOUT carries channel A's raw code and DOUT_B channel B's, both updated on channel B's edge, so that each A code is paired with the B sample taken 10 ns after it. DVALID marks those edges and DCH stays low. The production procedure fits a sine to both records and returns each channel's offset and gain and the skew between them. It needs the tone's generator locked to CLK's reference, because it can return a wrong skew without an error when the stated frequency is off. It then sets OFFSET_A and OFFSET_B so that their difference is the channels' measured offset difference rounded to whole LSB.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | differential input, 0.35 to 0.85 V each side |
| CLK | in | 100 MHz clock; its falling edge samples |
| RST_N | in | asynchronous reset, released on a falling CLK |
| VREFP, VREFN | in | DAC reference, 1.0 V and 0 V |
| OFFSET_A[4:0], OFFSET_B[4:0] | in | signed offset in LSB subtracted from each channel's code, saturating at 0 and 255 |
| TEST | in | high: raw codes of A on DOUT and of B on DOUT_B, at 50 MS/s each |
| DOUT[7:0] | out | normal mode: corrected codes of both channels, interleaved at 100 MS/s, on rising CLK, 25 ns after the sampling edge |
| DOUT_B[7:0] | out | TEST mode only: channel B's raw code; zero in normal mode |
| DCH | out | channel of the code on DOUT (0 for A) |
| DVALID | out | DOUT holds a converted code |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Characteristics

Figures are the least, the typical (tt, no mismatch) and the greatest over the four corners (tt at 1.2 V and 27 C; ss at 1.08 V and -40 C or 85 C; ff at 1.32 V and 85 C) and, where a row has samples, over 20 mismatch samples a corner. Every figure comes from the CI run that the README names under CI time, and the last column names its bench and view. Rows of mean and 3 sigma have no typical figure, and neither has the comparator's offset, which was run without mismatch only at slow_cold (0.006 LSB). "Transistors" means the extracted sampler with the DAC and comparator as schematics with estimated wire loads, the routed logic's pin and wire load on every net that the logic takes from them, and CLKC driven by the logic's own gate.

| Parameter | Least | Typical | Greatest | Unit | Run, view |
|---|---|---|---|---|---|
| Resolution | | 8 | | bits | |
| Conversion rate | | 100 | | MS/s | |
| Full scale, differential peak-to-peak | 0.970 (fast_hot) | 0.977 | 0.986 (slow_cold) | V | `adc`, transistors (from the fitted amplitude) |
| SINAD at 48.4 MHz, -0.5 dBFS, before offset correction | 48.2 (slow_hot) | 49.3 | 49.3 (tt) | dB | `adc`, transistors, 64 codes |
| SNDR at 49 MHz, -0.5 dBFS, after offset correction | 45.2 (a slow_hot sample) | 49.0 | 49.4 (a slow_cold sample) | dB | `model`, model, 4096 samples a channel |
| SNDR, mean less 3 sigma over mismatch | 44.4 (slow_hot) | | 46.4 (tt) | dB | `model`, model |
| Codes against the noiseless model | | 1 | 1 | LSB | `adc`, transistors and model |
| Interchannel skew over mismatch | -2.06 (slow_cold) | -0.02 | 1.28 (slow_hot) | ps | `skew`, transistors |
| Interchannel skew, mean magnitude plus 3 sigma | 1.30 (fast_hot) | | 2.66 (slow_hot) | ps | `skew`, transistors |
| Sampled-value SFDR at 49 MHz, full scale, worse channel | 76.5 (slow_cold) | 89.8 | 89.8 (tt) | dBc | `sfdr`, transistors, at reltol=1e-3 |
| Comparator decision at 1 mV overdrive | | | 1.063 (slow_cold) | ns | `comparator`, schematic |
| Comparator offset over mismatch | -1.06 (slow_cold) | | 1.35 (tt) | LSB | `comparator_offset`, schematic |
| Comparator offset, mean magnitude plus 3 sigma | 1.74 (slow_cold) | | 1.95 (tt) | LSB | `comparator_offset`, schematic |
| Sampling edge to DONE after the eighth decision | 10.86 (fast_hot) | 12.15 | 15.01 (slow_hot) | ns | `adc`, transistors |
| Cut conversions in 64 | 0 | 0 | 0 | | `adc`, transistors |
| Analog power | 479 (slow_cold) | 589 | 725 (fast_hot) | uW | `adc`, transistors |
| Logic power, an upper bound | | 1336 | | uW | `flow`, routed logic, typical Liberty |
| Start-up after the supply settles | 2.5 | 2.5 | 2.5 | cycles | `startup`, transistors |
| Largest device voltage but the recorded exceptions | 1.40 (slow_hot) | 1.42 | 1.51 (fast_hot) | V | `stress`, transistors |
| Tester skew error over max(10 %, 0.3 ps) | | 0.28 | 0.28 | | `tester`, model, 2 to 20 ps injected |
| Logic setup slack, slow and fast Liberty with 5 % derate | -0.302 (slow, missed) | | 0.299 (fast) | ns | `flow`, routed logic |
| Logic hold slack, slow and fast Liberty with 5 % derate | 0.041 (fast) | | 0.096 (slow) | ns | `flow`, routed logic |
| DAC settling margin at the fast corner | | 0.052 | | ns | `flow`, routed logic |
| DAC bit weight error | | 0.08 | | LSB | `model`, block runs |

The SNDR's typical figure is the tt run without mismatch, and the sample figures include each draw's offsets as corrected by the tester procedure. The model's comparator noise and kT/C are estimates from `.noise`, because ngspice's devices are silent in transient. The sfdr figures are limited by the simulator's own spurs at reltol=1e-3; at reltol=1e-4 the same bench gives 97.6 dBc at tt and 86.6 dBc at slow_cold (outside CI, README).

## Curves

![Spectrum of the model with 4096 samples a channel at tt](model_spectrum.png)

![Skew of each mismatch sample at each corner, extracted sampler](skew_mismatch.png)

![Comparator decision time against overdrive at slow_cold, schematic](comparator_overdrive.png)

![Transistor codes of the tt run against the noiseless model](adc_model_codes.png)

![The drawn sampler: channel A's switch pair on the left, the clock gate in the middle, channel B on the right](sampler_layout.png)

`doc/plots.py` makes the first four from the CI run's folders, and `make layout-plot` the layout.

## Device stress

Every thin-oxide device of the sampler stays within 1.6 V on each terminal pair on a full-scale 49 MHz input (largest pair 1.40 to 1.51 V over the four corners, `stress` bench on the extracted sampler), with three recorded exceptions, all while a switch tracks a high input:

| Exception | Least | Greatest | Why it is accepted |
|---|---|---|---|
| main switches' gate to bulk | 1.79 V | 1.96 V (fast_hot) | the inverted channel shields the oxide |
| bottom-plate switches' gate to bulk | 1.79 V | 1.96 V (fast_hot) | the inverted channel shields the oxide |
| cascodes' drain junction to bulk | 1.79 V | 1.96 V (fast_hot) | a reverse-biased junction, not an oxide |

At the crossing of slow transistors with the highest supply and -40 C (run once outside CI) the largest pair is 1.54 V and the exceptions reach 2.01 V.

## Unmet rows

| Row | Limit | Figure | Why |
|---|---|---|---|
| conversion_time (the project's own), at slow_hot | at most 15 ns | 15.01 ns | the settling delay that the fast corner needs costs too much at the slow corner, and four attempts are in the failure log |
| flow_setup, at the slow Liberty corner | at least 0 ns | -0.302 ns | the last bit and DONE must reach their CLK flops before the reading edge, and the slowest recorded conversion at slow_hot leaves them about 0.3 ns too little |
| reading_edge_headroom_ns (goal), at slow_hot | at least 0 ns | -0.08 ns | the slowest eighth decision came 14.35 ns after the sampling edge, later than the 14.27 ns record that bounds the logic's timing |

All three are listed in `signoff/pending` and need the loop to end about 0.3 ns earlier at slow_hot.

Logic power is reported, not judged, and its figure is an upper bound from assumed activity.
