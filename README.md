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

The sampler (`clkgate` and both `bsw`) is the core that will be drawn as one layout. The top level `tiadc` holds the sampler, two `cdac` and two `comparator` instances, and the logic is co-simulated with them in ngspice through d_cosim and Verilator.

## Results

Every figure below is from the schematic with estimated wire loads; no block is drawn or extracted yet, and the model does not exist yet. Each names the `signoff` bench that made it. Rows not yet met or not yet built are listed in `signoff/pending`, which CI prints.

| Row | Limit | Figure | Corners | Run |
|---|---|---|---|---|
| function_tt, SINAD of the whole circuit | at least 44 dB | 49.3 dB | tt | `adc` |
| function, SINAD of the whole circuit | at least 44 dB | 48.95 dB worst (slow_cold); 49.1 to 49.7 dB elsewhere | all four | `adc` |
| analog_power | at most 1300 uW | 319 uW (252 uW at slow_cold, 391 uW at fast_hot) | tt | `adc` |
| cut_conversions (own row) | 0 | 0 at every corner | all four | `adc` |
| conversion_time, sampling edge to DONE (own row) | at most 15 ns | 13.7 ns worst (slow_hot), 10.6 ns at fast_hot | all four | `adc` |
| skew, mean magnitude plus 3 sigma | at most 3 ps | 1.98 ps worst (slow_hot), 0.98 ps at fast_hot | all four, 20 samples | `skew` |
| sfdr, sampled value at 49 MHz full scale | at least 54 dBc | 74 dBc worst (slow_cold), up to 81 dBc | all four | `sfdr` |
| comparator_delay, 1 mV overdrive | at most 1.2 ns | 0.76 ns at 0.557 V common mode | slow_cold | `comparator` |
| startup | at most 3 cycles | 2.5 cycles at every corner | all four | `startup` |
| model_agreement, sndr, tester_skew, logic and flow rows | | not built yet | | see `signoff/pending` |

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C), with the reference at 1.0 V in each. The skew and sfdr rows are judged on the schematic until the sampler is drawn, although the specification states them on the extracted switches and gate. The figures come from the CI runs of `signoff run signoff/tiadc.toml`; three runs on clean clones gave the same figures.

The sfdr bench runs at reltol=1e-3 to halve its time, and at that tolerance the simulator's own error puts spurs near 78 dBc, so its 74 to 81 dBc mostly measure the simulation. At reltol=1e-4 the same bench gave 97 dBc at tt, 85 dBc at slow_cold and 90 dBc at fast_hot. The largest terminal-pair voltage of any bsw device (R3) is 1.49 V at fast_hot, within the 1.6 V limit, and the main switch's gate to bulk, the recorded exception, reaches 1.93 V there.

The whole-circuit run reads 64 codes at 100 MS/s (32 a channel) of a 48.44 MHz tone at -0.5 dBFS, coherent in the record, and fits a four-parameter sine to the interleaved codes on their sampling instants. The plots below come from its tt run.

![Codes of the tt run against the fitted sine, and their error](doc/adc_codes.png)

![Spectrum of the interleaved codes](doc/adc_spectrum.png)

![Comparator decision time against overdrive at slow_cold](doc/comparator_overdrive.png)

The plots are made by `doc/plots.py` from an adc run folder and `doc/comparator_overdrive.csv`.

## Interface

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | differential input, 0.35 to 0.85 V each side |
| CLK | in | 100 MHz clock; its falling edge samples |
| RST_N | in | asynchronous reset, released on a falling CLK |
| VREFP, VREFN | in | DAC reference, 1.0 V and 0 V |
| VDD, VSS | supply | 1.08 to 1.32 V |
| DOUT[7:0] | out | codes of both channels, interleaved at 100 MS/s, on rising CLK |
| DCH | out | channel of the code on DOUT (0 for A) |
| DVALID | out | DOUT holds a converted code |

A code leaves on the rising CLK 15 ns after its sampling edge. Code 128 is the middle of the range, and one LSB is 3.9 mV differential. Offset correction (OFFSET_A, OFFSET_B) and the TEST outputs are written in the logic but are not yet exercised by any bench.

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

`make` alone builds the co-simulation library of the logic into `build/cosim`. `make comparator-sweep` records the comparator's decision time against overdrive at slow_cold in `doc/comparator_overdrive.csv`. CI runs `.ci/run`, which installs its Python packages and then calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE of each block, and the top level `tiadc.spice` |
| `rtl/` | SAR logic in SystemVerilog and its co-simulation wrapper |
| `benches/` | ngspice decks and the Python that runs or reads them |
| `measure/` | sine fit, spectrum and ramp skew, used by the benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the post scripts |
| `doc/` | design review, failure log and recorded curves |

## CI time

CI took 13 to 19 minutes of wall time on 8 cores in three runs, with signoff running the benches in parallel. The minutes of each bench below are the summed wall time of its runs, one ngspice thread each, with about ten processes sharing the eight cores, so they overstate the CPU time somewhat.

| Bench | Runs | Minutes in all | Longest run |
|---|---|---|---|
| adc | 4 corners | 61 | 16.5 (slow corners) |
| skew | 20 samples at 4 corners | 47 | 0.7 |
| sfdr | 4 corners | 26 | 6.6 |
| startup | 4 corners | 10 | 2.5 |
| comparator | slow_cold | under 1 | under 1 |

The adc bench takes 12 to 17 minutes a corner, over the 10 minutes it was aimed at, although it already runs at reltol=1e-3 with XSPICE's truncation tolerance back at the analog default of 7. One tt run at reltol=1e-4 with the tolerance of 1 that XSPICE sets by itself took about four times as long, gave 49.9 dB instead of 49.3 dB, and differed in 3 of the 64 codes, each by 1 LSB. That is small for the SINAD rows but not for the model's 1 LSB agreement bound, which will need the tighter setting or a margin. Nearly all of its time goes into evaluating the transistor models (a profile of the first 150 ns spent 89 % of it there), at time steps that the logic's edges keep short.
