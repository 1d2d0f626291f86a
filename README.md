# gieskewguard: two-way interleaved 8-bit SAR ADC on IHP SG13G2

gieskewguard is a two-way time-interleaved 8-bit SAR ADC for the receive path of an optical link, designed at transistor level on the IHP SG13G2 open PDK. It converts at 100 MS/s aggregate from a 1.2 V core, with a 1.0 V peak-to-peak differential input around 0.6 V and a bench reference of 1.0 V.

Both channels are sampled by the falling edge of one full-rate 100 MHz clock. The clock gate passes that edge to a single net, CLKS, and each channel's bootstrapped switch turns off on it only while its own select (PHI_A or PHI_B) is high. The selects come from a divide-by-two and only choose which channel tracks, so the skew between the channels is set by a few matched devices and the symmetry of one net rather than by two clock paths. Each channel tracks for one 5 ns high phase and converts in the 15 ns that follow, with a top-plate-sampled binary DAC, a StrongARM comparator and an asynchronous SAR controller.

## Block diagram

```
 VINP,VINN ---+--------------------------+
              |                          |
 CLK ->[clkgate]--CLKS--+----------------+---------+
         |   |          |                |         |
       PHI_A PHI_B   [bsw A]          [bsw B]      |
         |   |          |  TOPA_P/N      |  TOPB_P/N
         |   |       [cdac A]<-DA      [cdac B]<-DB    VREFP, VREFN
         |   |          |                |
         |   |       [comparator A]   [comparator B]
         |   |          | OUTA_P/N       | OUTB_P/N
         v   v          v                v
       [logic: sar_channel A, sar_channel B, output stage] -> DOUT, DCH, DVALID
```

The sampler (`clkgate` and both `bsw`) is drawn as one layout in Magic Tcl and simulated extracted. The top level `tiadc` holds the sampler, two `cdac` and two `comparator` instances, and the logic is co-simulated with them in ngspice through d_cosim and Verilator.

## Results

The sampler (clock gate and both switch pairs) is drawn and every bench that holds it simulates its extracted netlist. The DAC and the comparator are schematics with estimated wire loads. Each figure below names the `signoff` bench that made it, says whether it comes from transistors (extracted sampler with schematic DAC and comparator), from the model or from the routed logic, and comes from the CI run described under CI time. Every comparator output carries the routed logic's pin and wire load, and CLKC comes from the logic's own gate. Three items are still missed and listed in `signoff/pending`, which CI prints: conversion_time at slow_hot (15.01 ns against 15 ns), the flow's setup slack under the reading edge's bound from the measured conversion (-0.30 ns), and that conversion's own headroom against its record (-0.08 ns), all three for want of about 0.3 ns in the loop at slow_hot. `doc/datasheet.md` gives the least, typical and greatest figure of each row.

| Row | Limit | Figure | Corners | Run, view |
|---|---|---|---|---|
| function_tt, SINAD of the whole circuit | at least 44 dB | 49.3 dB | tt | `adc`, transistors |
| function, SINAD of the whole circuit | at least 44 dB | 48.2 dB worst (slow_hot), 48.4 dB at slow_cold, 49.3 dB at fast_hot | all four | `adc`, transistors |
| model_agreement, codes against the noiseless model | at most 1 LSB | 1 LSB at every corner | all four | `adc`, transistors and model |
| sndr, after offset correction, mean less 3 sigma | at least 44 dB | 44.4 dB worst (slow_hot), 45.9 dB at slow_cold, 46.1 dB at fast_hot, 46.4 dB at tt | all four, 20 samples | `model`, model |
| tester_skew, error over max(10 %, 0.3 ps) | at most 1 | 0.28 (0.08 ps off at 2 ps injected) | tt | `tester`, model |
| skew, mean magnitude plus 3 sigma | at most 3 ps | 2.66 ps worst (slow_hot) | all four, 20 samples | `skew`, transistors |
| sfdr, sampled value at 49 MHz full scale, both channels | at least 54 dBc | 76.5 dBc worst (slow_cold), up to 91.3 dBc | all four | `sfdr` (sampler configuration), transistors |
| comparator_delay, 1 mV overdrive | at most 1.2 ns | 1.063 ns at 0.557 V common mode | slow_cold | `comparator`, schematic |
| analog_power | at most 1300 uW | 589 uW (479 uW at slow_cold, 725 uW at fast_hot) | tt | `adc`, transistors |
| startup | at most 3 cycles | 2.5 cycles at every corner | all four | `startup`, transistors |
| logic_bench, failed checks | 0 | 0 of 1099 codes, 30 cut codes and 99 TEST pairs | | `logic`, model and RTL |
| reading_edge_error, eighth decision within 2 ps of the reading edge (own) | at most 1 LSB | 1 LSB over 144 cases | | `logic`, RTL in Icarus |
| reading_edge_flops, last-bit and DONE nets not on exactly one CLK flop (own) | 0 | 0 | | `logic`, routed netlist |
| cosim_missed_edges, CLK edges that the co-simulated logic missed (own) | 0 | 0 of 456 | | `cosim_edges`, logic in d_cosim |
| logic_reset, unknown outputs after reset | 0 | 0 | | `logic`, RTL in Icarus |
| flow_setup, flow_hold, worst slack at the slow and fast Liberty corners | at least 0 ns | -0.302 ns setup (slow, missed, pending), +0.041 ns hold (fast) | | `flow`, routed logic |
| flow_violations | 0 | 0 | | `flow`, routed logic |
| logic_power (stretch) | reported | 1336 uW, an upper bound (below) | | `flow`, routed logic |
| agreement_125 (stretch) | at most 1 LSB | 1 LSB, 48.2 dB, no cut conversion (eighth decision 11.52 ns after the edge) | tt | `adc125`, transistors and model |
| cut_conversions (own) | 0 | 0 at every corner | all four | `adc`, transistors |
| conversion_time, sampling edge to DONE (own) | at most 15 ns | 15.01 ns at slow_hot (missed, pending), 14.82 ns at slow_cold, 12.15 ns at tt, 10.86 ns at fast_hot | all four | `adc`, transistors |
| last_decision, sampling edge to the eighth decision at the logic's input (own, printed), against the record of 14.27 ns by the goal reading_edge_headroom_ns | at least 0 ns of headroom | 14.35 ns, -0.08 ns of headroom (missed, pending) | slow_hot | `adc`, transistors |
| fast_logic_sinad and fast_logic_cut_conversions (own) | at least 44 dB, 0 | 49.8 dB, 0 (eighth decision 6.2 ns after the edge) | fast_hot | `adc_fast`, transistors |
| fast_settling_margin, DAC window at the fast corner (own) | at least 0 ns | +0.052 ns | | `flow`, routed logic and a run of the comparator |
| dac_weights, bit weight error (own) | at most 0.5 LSB | 0.08 LSB | tt | `model`, block runs |
| skew_nominal (own) | at most 3 ps | -0.02 ps | tt | `skew`, transistors |
| comparator_offset, mean and 3 sigma (own) | within 6 LSB | 1.95 LSB worst (tt), 1.74 LSB at slow_cold | tt, slow_cold, 20 samples | `comparator_offset`, schematic |
| device_stress, largest pair but the exceptions (own) | at most 1.6 V | 1.51 V worst (fast_hot) | all four | `stress`, transistors |

The sampler's configuration passes DRC with no error and LVS with 236 devices and 12 ports matched. All five planted faults are caught, each by one run: a shield drawn over one channel's OFF bus only (`tests/faults/off_shield_side.patch`) moves skew_nominal, a comparator tail switch typed 0.8 um wide (`tests/faults/comparator_tail_width.patch`) fails comparator_delay at slow_cold, bit 2 of the DAC typed as two units (`tests/faults/cdac_bit2_units.patch`) fails the model's dac_weights row at tt, the offset added instead of subtracted in the logic (`tests/faults/logic_offset_sign.patch`) fails the logic bench, and the co-simulation without its input breakpoints (`tests/faults/cosim_no_input_marks.patch`) misses 232 of the 456 edges of cosim_edges.

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C), with the reference at 1.0 V in each. Rows marked "own" are the project's own, beside the specification's. The crossings of the specification's ranges that these corners leave out were run once outside CI on an earlier logic, and `doc/crossings.md` gives each figure.

The whole-circuit run reads 64 codes at 100 MS/s (32 a channel) of a 48.44 MHz tone at -0.5 dBFS, coherent in the record, and fits a four-parameter sine to the interleaved codes on their sampling instants. The same bench then takes a parameter set from its own block runs and runs the noiseless model on the same input and clock, and prints the largest difference of any code. At every corner 16 to 31 of the 64 codes differ by one LSB and none by more. Fitted to a sine, the model's amplitude is a fraction of a percent below the transistors' and its sampling instant a few picoseconds off theirs, which together stay under one LSB at the tone's peaks, so the margin to this row is thin.

The agreement figure was recorded once outside CI at both tolerances, on an earlier commit (8be1d54) whose logic still started a conversion on the select's fall (`make adc-tolerance` against the adc bench at tt). At reltol=1e-4 with XSPICE's own truncation tolerance, 7 of the 64 transistor codes changed by one LSB against reltol=1e-3, SINAD went from 49.2 to 50.0 dB, and max_error_lsb stayed at 1, with the model's codes unchanged.

The conversion's time is the tightest figure. Each decision at slow_hot costs about 1.4 ns beside the comparator's own decision, most of it the settling delay, which the DAC's window at the fast corner sets. The eighth decision at slow_hot comes about 14.3 ns after the sampling edge and DONE 0.66 ns later, just past the row's 15 ns. No conversion is cut at any corner on transistors, but the model bench, whose comparator timing comes from each mismatch sample's block runs, cuts conversions in 36 of the 40 samples at the slow corners, from 1 to 255 of 8192 (255 is where the logic's count stops). The two lowest SNDR samples at slow_hot (45.2 dB) both reach 255, and that corner's SNDR is the lowest, 44.4 dB mean less 3 sigma. `doc/failures.md` records the four attempts on this row.

The logic power is an upper bound from OpenSTA's `report_power` at the typical Liberty corner, with each comparator output taken as a 5 ns clock (eight decisions a channel in 20 ns, half on each side) and every data net switching 0.2 times a period. It has not been checked against a simulation's activity.

The sfdr bench runs at reltol=1e-3, where the simulator's own spurs sit near 78 dBc, 24 dB under the limit, so its figures mostly measure the simulation. Runs of the same bench at tighter tolerance on the extracted sampler (outside CI) give the circuit's own figure:

| Tolerance | tt, A / B | slow_cold, A / B |
|---|---|---|
| reltol=1e-4 | 97.6 / 96.5 dBc | 86.6 / 86.8 dBc |
| reltol=1e-5 | 102.9 / 103.6 dBc | 87.8 / 88.8 dBc |

These four runs used the sampler as drawn before the clock gate's select drivers were moved (the clock gate does not act on a held sample), and took 16 to 18 CPU minutes each at 1e-4 and 33 to 35 at 1e-5.

![Transistor codes of the tt run against the noiseless model, and their difference](doc/adc_model_codes.png)

![Codes of the tt run against their fitted sine, and their error](doc/adc_codes.png)

![Spectrum of the model with 4096 samples a channel at tt](doc/model_spectrum.png)

![Skew of each mismatch sample at each corner](doc/skew_mismatch.png)

![Comparator decision time against overdrive at slow_cold](doc/comparator_overdrive.png)

The plots are made by `doc/plots.py` from the CI run's folders and `doc/comparator_overdrive.csv`.

## The comparator

The comparator is a StrongARM with an NMOS input pair, a clock input stage and an output stage, so that the logic on either side of it sees a light pin and a strong edge. The logic drives CLKC from one kit cell, a nor3_2, whose PMOS stack slows with every femtofarad, so the pin drives one small inverter, which feeds a driver for the latch core (strong on the rising edge that starts a decision) and one for the output stage (strong on the falling edge that resets it). Each output leaves through a gated inverter, whose pull-up takes its source from the opposite latch node, so that neither output moves while the latch sits metastable. A NAND with CLKC then drops the outputs as soon as CLKC falls, rather than after the latch has reset, and a driver with the output devices of the kit's inv_8 takes the routed logic's 44 to 52 fF.

The comparator benches load the outputs with the routed logic's pins and wires (`comparator_load` in `cells/logic_loads.spice`, the heavier channel) and drive CLKC from the kit's own nor3_2 netlist over the routed CLKC wire. The figures below come from `signoff sim signoff/tiadc.toml comparator --corner C` on the schematic, at 1 mV of overdrive and the first decision's common mode (0.557 V). The decision is timed from CLKC at the pin, as the comparator_delay row takes it, and also from the nor3_2's input, which is what the loop sees.

| Corner | Decision from the pin | Decision from the gate's input | Reset from the pin | Clock pin load | Energy a decision |
|---|---|---|---|---|---|
| slow_cold | 1.063 ns | 1.210 ns | 0.263 ns | 8.8 fF | 351 fJ |
| slow_hot | 0.973 ns | 1.120 ns | 0.265 ns | 8.7 fF | 359 fJ |
| tt | 0.610 ns | 0.703 ns | 0.166 ns | 9.1 fF | 462 fJ |
| fast_hot | 0.442 ns | 0.506 ns | 0.115 ns | 9.5 fF | 594 fJ |

The clock input stage takes about 0.19 ns of the decision at slow_cold, and saves about 0.24 ns a decision at slow_hot in the loop against the same comparator without it (1.39 ns from the gate's input to a decision before, 1.13 ns after, with 24 ps more reset), because the nor3_2 no longer charges 51 to 59 fF. The energy includes the clock drivers, which draw from the comparator's supply. The decision gets faster as the common mode rises over a conversion (0.91 ns at 0.75 V against 0.97 ns at 0.557 V at slow_hot), and the model's block runs measure that too.

## The model and its parameters

The model (`model/tiadc_model.sv`) is a real-number SystemVerilog model of the analog blocks around the project's own logic, so offset correction, saturation, DCH, DVALID and the TEST outputs come from the same RTL that is co-simulated and routed. Each channel holds gain * x(t + instant + delay(x)) + pedestal, plus kT/C noise, at its own instant after the falling CLK. The DAC subtracts the channel's own bit weights, and the comparator decides on the held value less its offset, plus its noise, after a decision time that falls with the overdrive and with the common mode that the DAC steps lift. The input ports carry each side's voltage with its first three time derivatives about a time stamp, so the held value is taken at the real-valued instant and a skew of a fraction of a picosecond is resolved. The model runs in Verilator for the benches (16384 samples a channel in about 1.2 s) and in Icarus for the logic's testbenches (about 14 s), and the two give identical codes.

Each bench that needs the model takes its parameters from its own block runs (`model/parameters.py`), in one ngspice session on the extracted sampler with both DACs and both comparators, at the bench's corner and mismatch draw.

| Parameter | How it is measured | tt, nominal | slow_cold, nominal |
|---|---|---|---|
| instant | rising and falling ramps of 0.5 mV/ps crossing zero after the edge: half the difference of the held values, over the slope and the gain | 218.9 ps | 360.3 ps |
| pedestal | half the sum of the same held values | 0.33 mV | 0.49 mV |
| gain | a held DC level of 0.4 V | 0.982 | 0.982 |
| bit weights | each bit of each side stepped alone on a held sample | MSB 241.1 mV | MSB 242.6 mV |
| comparator offset | nine bisection steps over 8 LSB either side, both channels at once, by `alter` in the same session | under 0.01 LSB | under 0.01 LSB |
| comparator decision | fit of decision time against the logarithm of the bisection's overdrives, from CLKC at the pin | 0.60 ns at 1 mV, 31 ps an e-fold | 1.04 ns, 85 ps |
| decision at a raised common mode | one more run 0.2 V above the first decision's common mode, 4 mV past the offset, referred to 1 mV | 0.54 ns | 0.95 ns |
| comparator reset | CLKC's fall at the pin to the decided output's fall, the longest of the bisection | 0.17 ns | 0.27 ns |
| comparator noise | estimate from `.noise` of the input pair at its evaluation point, over the time the latch takes to fall | 176 uV | 132 uV |
| kT/C | estimate from `.noise` of the top plate through a resistor in place of the switch | 113 uV | 96 uV |
| nonlinearity | lag of each tracking top plate behind a slow sweep, against the input, relative to 0.6 V | -1.6 to +1.7 ps | -4.3 to +4.4 ps |

A bootstrapped switch has no DC on-state, so the nonlinearity comes from the tracking lag behind a 0.25 mV/ps sweep rather than from a DC sweep of the on-resistance. ngspice's devices are silent in transient, so both noise figures are estimates from `.noise`. A set takes 70 to 100 CPU seconds. The instant, pedestal, weights and comparator figures at tt come from `signoff sim signoff/tiadc.toml model --corner tt --samples 0`, and those at slow_cold from the block runs of `signoff sim signoff/tiadc.toml adc --corner slow_cold`, both outside CI on the design of this landing, with the comparators on the routed logic's load and clocked from the kit's nor3_2. The nonlinearity rows come from an earlier run of the parameter set alone, whose sampler is the same. The model moves each decision from the first figure towards the raised one as the DAC bits that it has set lift the common mode.

The converter's full scale comes out at about 0.98 V rather than 1.0 V, because the DAC holds about 0.48 of the top plate once the extracted switch loads it (`doc/failures.md`).

## The tester

`tester/procedure.py` is the production procedure. It takes TEST-mode pairs, fits a four-parameter sine to each channel on its own 50 MS/s grid, and then refits both at one common frequency, each with its own amplitude, phase and offset. The fits run on the true sampling instants, so a 49 MHz tone that each channel sees aliased to 1 MHz still gives the input's own phase, and the skew is the phase difference over 2 pi f. It reports each channel's offset and gain and the skew, and picks OFFSET_A and OFFSET_B so that their difference is the channels' offset difference rounded to whole LSB. A phase step of more than 50 ps is refused, because it means that the pairs are out of order (pairing A with the B sample taken one period earlier reads about 400 ps). The tone's generator must be locked to CLK's reference, so that the stated frequency is exact. The fit starts from it and can return a wrong skew, without an error, when it is off.

The `tester` bench runs the model with typical parameters from its own block runs, injects 2, 5, 10 and 20 ps of skew on channel B, takes 16384 pairs a run in the order of the TEST outputs, and repeats each with three noise seeds. It prints the worst error over the larger of 10 % of the true skew and 0.3 ps.

## The logic and its flow

The SAR loop is asynchronous. A comparator output clocks its DAC-bit flops directly, a NOR3 of both outputs drops CLKC one gate after a decision, and CLKC rises again once both outputs are low and a two-stage delay line (a buf_1 and a delay cell), fed by its own NOR2, has passed the DAC's settling window. The pointer is a one-hot token clocked by its own OR2. These few gates are the kit's cells placed by hand in the RTL and kept by the flow, because synthesis and repair otherwise put the pointer's fanout into every decision. A conversion starts on the falling CLK that samples the channel, through a flop that copies the tracking flop, so the select's later fall no longer takes time from the conversion.

The code is captured on the rising CLK that starts its channel's next tracking phase. The last bit and DONE of each channel enter exactly one flop each on that edge, the upper bits a set of flops shared by both channels, and DOUT and CUTS are formed from those flops on the next rising CLK. A decision that lands on the capturing edge can therefore cost one LSB or a counted cut, but never a word whose bits resolved different ways.

The comparator's outputs and the clock gate's outputs carry the routed logic's pins and wires in every run. `flow/logic_loads.py` reads them from the routed logic (the slow Liberty's pin capacitance plus the routed wire) into `cells/logic_loads.spice`, which the co-simulated logic, the block runs and the comparator and sampler decks instance. The other way round, `flow/analog_ports.py` runs the cdac and the comparator in ngspice at the slow and fast Liberty's conditions and writes `flow/analog_ports.sdc`: the input capacitance of each DAC bit and of CLKC, the kit buffer whose edges match the comparator's output stage (buf_8), and the comparator's reset and clock-input delay, which count towards the DAC's settling window. Both files are generated and kept equal to their runs by `[[rebuilt]]` entries.

`flow/` runs the kit's stock ORFS flow on `tiadc_logic` with the slow and fast Liberty corners, a 5 % derate and CLK at 10 ns, with the comparator-ready loop as a 1.5 ns clock. The SDC gives the settling path its minimum delay at the fast corner, and the path from the falling CLK to the first CLKC rise a minimum of 0.3 ns there, so that the first decision comes after the switch has opened. The paths from the ready clocks to CLK are bounded by what the slowest conversion recorded at slow_hot (`flow/reading_edge.tcl`, written by `flow/reading_edge.py` from an `adc` run) leaves before the reading edge, less the latest CLK arrival at any flop. The `adc` bench at slow_hot fails the own row `last_decision` against that record when a conversion comes later. `flow/delay_tables.py` then writes the co-simulation's delay tables from STA of the routed logic, and a `[[rebuilt]]` entry keeps the committed tables in `rtl/` equal to them.

The logic is co-simulated in ngspice through d_cosim and Verilator. d_cosim can drop an input that follows another input's event within a few picoseconds, so every input of the logic posts an analog breakpoint through a `dac_bridge` whose outputs drive nothing, and each CLKC is a latch fed by two delay elements so that no element ever withdraws a queued edge (`doc/failures.md`). The `cosim_edges` bench runs the co-simulated logic alone with both delay tables and puts a comparator decision 0 to 50 ps before and after every rising and falling CLK edge, 456 edges in all, and the own row `cosim_missed_edges` holds the count of edges that the logic missed at zero (it counts 232 with the breakpoints taken out). The whole converter at slow_hot with a 55 % duty-cycle clock (`signoff sim sweeps/duty.toml adc_duty55 --corner slow_hot`, outside CI, on this landing's design) gave 49.4 dB, no cut conversion, every code tagged with its own channel, and its slowest eighth decision 14.33 ns after the sampling edge, 0.17 ns before that clock's reading edge.

## Device stress

Every thin-oxide device of the sampler stays within 1.6 V on each terminal pair, with three recorded exceptions, all while a switch tracks a high input. The main switches' and the bottom-plate switches' (XMIN) gate to bulk reach about 2 V across an inverted channel, which shields the oxide. The cascodes' drain junction to bulk sees the same voltage reverse-biased. The cascodes and bottom-plate switches sat in isolated p-wells in an earlier schematic, but Magic's SG13G2 extraction has no isolated-well device, so they are on the substrate and their two pairs join the recorded exceptions. The `stress` bench derives the pairs from the netlist that it simulates and prints the exceptions apart.

| Figure | Least | Greatest |
|---|---|---|
| largest pair other than the exceptions (`vmax_pair_v`) | 1.40 V | 1.51 V (fast_hot) |
| switch gate to bulk, exception (`vgb_switch_v`) | 1.79 V | 1.96 V (fast_hot) |
| cascode drain to bulk, exception (`vdb_cascode_v`) | 1.79 V | 1.96 V (fast_hot) |

At the crossing of slow transistors with the highest supply and -40 C (`doc/crossings.md`) the largest pair is 1.54 V and the exceptions reach 2.01 V. The stress bench also prints the first-decision common mode, 0.564 V at slow_cold. The comparator benches run at 0.557 V, under it, and a goal keeps them there.

## Layout

![The drawn sampler: channel A's switch pair on the left, the clock gate in the middle, channel B on the right](doc/sampler_layout.png)

The sampler is drawn by `layout/sampler.tcl` from the kit's Magic device generators, with `layout/clkgate.tcl` and `layout/bsw.tcl` for its two blocks, and `make layout` writes `build/layout/sampler.gds`. Channel B's switch pair is placed on the right of the clock gate and channel A's, the same cell mirrored, on its left. CLKS leaves the driver on the clock gate's axis in two equal branches. Every finger that the schematic gives its own instance is drawn as its own device, so the kit's length error is drawn per finger in the extraction as in the schematic, and each matched row ends in dummies. Each top plate couples equally to both inputs (7.42 fF, within 0.005 fF), so that the moving input does not reach the held differential value while a channel converts. `make layout-plot` redraws the picture.

The channels' extracted capacitances below come from `make symmetry`, which extracts a copy of the layout with CLKS cut on the driver's axis, so that each branch is a net of its own.

| Net | Channel A | Channel B | B less A |
|---|---|---|---|
| OFF | 30.27 fF | 30.27 fF | 0.000 fF |
| GATE, P side | 12.40 fF | 12.40 fF | 0.000 fF |
| GATE, N side | 12.40 fF | 12.40 fF | 0.000 fF |
| BOOST, P side | 8.70 fF | 8.70 fF | 0.000 fF |
| BOOST, N side | 8.62 fF | 8.62 fF | 0.000 fF |
| CLKS branch | 32.86 fF | 32.87 fF | 0.008 fF |

## Interface

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | differential input, 0.35 to 0.85 V each side |
| CLK | in | 100 MHz clock; its falling edge samples |
| RST_N | in | asynchronous reset, released on a falling CLK |
| VREFP, VREFN | in | DAC reference, 1.0 V and 0 V |
| OFFSET_A[4:0], OFFSET_B[4:0] | in | signed offset in LSB, subtracted from each channel's code, saturating at 0 and 255 |
| TEST | in | high: raw codes of A on DOUT and of B on DOUT_B, untagged, at 50 MS/s each |
| VDD, VSS | supply | 1.08 to 1.32 V |
| DOUT[7:0] | out | codes of both channels, interleaved at 100 MS/s, on rising CLK, 25 ns after the sampling edge |
| DOUT_B[7:0] | out | TEST mode only: channel B's raw code; zero in normal mode |
| DCH | out | channel of the code on DOUT (0 for A) |
| DVALID | out | DOUT holds a converted code |

A code is captured on the rising CLK 15 ns after its sampling edge, where its channel starts tracking again, and leaves on the next rising CLK, 25 ns after the sampling edge. Code 128 is the middle of the range, and one LSB is 3.9 mV differential at the nominal full scale. In TEST mode DOUT and DOUT_B update together on channel B's edge, so each A code is paired with the B sample taken 10 ns after it. `doc/datasheet.md` gives the characteristics over corners and mismatch.

## Running it

The project needs the `signoff` command, which judges every bench and prints the verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the whole converter at typical and print its figures:

```
make adc-tt
```

Run the tests and the whole sign-off, as CI does:

```
make test
```

`make` alone installs the pinned Python packages of `requirements.txt`, builds the co-simulation library of the logic into `build/cosim` and the real-number model into `build/model`, runs the logic through the kit's OpenROAD flow into `build/flow` (about 3 minutes, which also rewrites the co-simulation's delay tables there), and draws the sampler into `build/layout`. Every target that runs a bench depends on these, so `make adc-tt` works on a fresh machine. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the sampler with Magic into `build/layout/sampler.gds` |
| `make flow` | places and routes the logic and writes `build/flow/logic_delays_{slow,fast}.spice`, which must equal the committed tables in `rtl/` |
| `make symmetry` | extracts the sampler with CLKS split at the driver and prints the channels' capacitances |
| `make layout-plot` | redraws `doc/sampler_layout.png` (needs the klayout module, as in `$PYTHON_EXE`) |
| `make crossings` | runs each block's benches at the crossings of `sweeps/corners.toml`, outside CI |
| `make adc-tolerance` | runs the whole converter at tt at reltol=1e-4, for the agreement record below, outside CI |
| `make comparator-sweep` | records the comparator's decision time against overdrive at slow_cold in `doc/comparator_overdrive.csv` |
| `signoff sim sweeps/duty.toml adc_duty55 --corner slow_hot` | the whole converter with a 55 % duty-cycle clock, outside CI |
| `python3 -m flow.reading_edge RUN` | rewrites `flow/reading_edge.tcl` from the folder of an `adc` run at slow_hot (then `make flow` and copy the regenerated tables and loads) |

`make signoff` runs both configurations side by side, `signoff/sampler.toml` (kind analog, the drawn sampler with DRC, LVS and the sfdr row) and `signoff/tiadc.toml` (kind models, every other row), each to its own log, and fails at the end if either failed. CI runs `.ci/run`, which checks for the tools and calls `make all` and `make test`. The datasheet's plots come from a finished sign-off run: `pip install -r requirements-doc.txt`, then `python3 doc/plots.py build/signoff/tiadc LABEL`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE of each block, and the top level `tiadc.spice` |
| `layout/` | Magic Tcl of the sampler and its blocks, the symmetry extraction and the layout picture |
| `rtl/` | SAR logic in SystemVerilog, its co-simulation wrapper and the slow and fast delay tables of its outputs (generated by `flow/delay_tables.py`) |
| `flow/` | the kit's OpenROAD flow on the logic: configuration, SDC, STA and power scripts, and the delay-table writer |
| `model/` | the real-number model of the converter, its runner, and the block runs that give its parameters |
| `tester/` | the production test procedure |
| `tb/` | the logic's self-checking testbench and reset test (Icarus) |
| `benches/` | ngspice decks and the Python that runs or reads them |
| `measure/` | sine fit, spectrum and ramp skew, used by the benches |
| `signoff/` | the two sign-off configurations, their locked limits and the pending list |
| `sweeps/` | configurations of the crossings and of the tolerance record, for runs outside CI |
| `tests/` | tests of the measurement code, the model, the tester and the bench scripts, and the planted faults |
| `doc/` | datasheet, design review, failure log and recorded curves |

## CI time

The last CI run on a clean clone (commit c37baea, whose circuits, benches and logic this landing keeps) took 90 minutes of wall time on 8 cores: about 4.5 minutes to build (`make -j 4 all`, most of it the logic's flow), then both configurations side by side (`signoff/tiadc.toml` on 7 cores, `signoff/sampler.toml` on 2). The minutes of each bench below are the summed wall time of its runs, one ngspice thread each, taken from the run folders' file times, so they overstate the CPU time where the cores were shared.

| Bench | Runs | Minutes in all | Longest run |
|---|---|---|---|
| model (a parameter set and three model runs each) | 20 samples at 4 corners and 1 nominal | 218 | 3.5 |
| adc (with its parameter set and the model) | 4 corners | 106 | 29.0 (fast_hot) |
| skew | 20 samples at 4 corners and 1 nominal | 50 | 0.9 |
| sfdr (sampler configuration) | 4 corners | 33 | 8.5 |
| adc_fast | fast_hot | 27 | 27 |
| adc125 | tt | 23 | 23 |
| stress | 4 corners | 9.3 | 2.5 |
| startup | 4 corners | 8.6 | 2.2 |
| comparator_offset | 20 samples at 2 corners and nominal | 7.7 | 0.2 |
| tester (a parameter set and 12 model runs of 16384 pairs) | tt | 2.1 | 2.1 |
| DRC of the sampler | once | 8.5 | |
| comparator, logic, flow, cosim_edges | one each | under 1 each | |
| LVS and extraction of the sampler | once | under 1 | |
| faults (layout, comparator, DAC, logic, co-simulation) | 1 run each | 2.1 | |

A parameter set of the model takes 69 CPU seconds alone at slow_cold and 83 at tt (97 to 100 with two side by side), so the model bench's 81 sets are the largest item. signoff starts the benches of the specification's rows first, so adc_fast and adc125, whose rows come last, run at the end, and the critical path is the model and skew samples followed by one of those two runs. The adc bench runs at reltol=1e-3 with XSPICE's truncation tolerance back at the analog default of 7; the tolerance record under Results shows what that costs the agreement figure.
