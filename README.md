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
| function_tt, SINAD of the whole circuit | at least 44 dB | RESULT_FUNCTION_TT | tt | `adc` |
| function, SINAD of the whole circuit | at least 44 dB | RESULT_FUNCTION | all four | `adc` |
| analog_power | at most 1300 uW | RESULT_POWER | tt | `adc` |
| cut_conversions (own row) | 0 | RESULT_CUTS | all four | `adc` |
| conversion_time, sampling edge to DONE (own row) | at most 15 ns | RESULT_CONVERSION | all four | `adc` |
| skew, mean magnitude plus 3 sigma | at most 3 ps | RESULT_SKEW | all four, 20 samples | `skew` |
| sfdr, sampled value at 49 MHz full scale | at least 54 dBc | RESULT_SFDR | all four | `sfdr` |
| comparator_delay, 1 mV overdrive | at most 1.2 ns | RESULT_COMPARATOR | slow_cold | `comparator` |
| startup | at most 3 cycles | RESULT_STARTUP | all four | `startup` |
| model_agreement, sndr, tester_skew, logic and flow rows | | not built yet | | see `signoff/pending` |

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C), with the reference at 1.0 V in each. The skew row is judged on the schematic until the sampler is drawn, although the specification states it on the extracted switches and gate.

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

RESULT_CI
