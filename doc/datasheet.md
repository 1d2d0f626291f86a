# gieskewguard datasheet

gieskewguard is a two-way time-interleaved 8-bit SAR ADC on IHP SG13G2. It converts a 1.0 V peak-to-peak differential input around 0.6 V at 100 MS/s aggregate from a 1.2 V supply, with a reference of 1.0 V from outside. Both channels are sampled by the falling edge of one 100 MHz clock, passed to both bootstrapped switches on a single drawn net (CLKS), and the channel selects only choose which switch tracks. The skew between the channels is therefore set by a few matched devices and the symmetry of that net, not by two clock paths.

Each channel tracks for one 5 ns high phase and converts in the 15 ns that follow, with a top-plate-sampled binary capacitor DAC (monotonic switching), a StrongARM comparator and an asynchronous SAR controller. The logic subtracts a signed offset from each channel's code, interleaves the codes on one output bus, and in TEST mode gives both channels' raw codes side by side for a production tester.

## Operation

On every rising CLK the channel whose select is high starts tracking, and the code it converted since its previous sampling edge leaves on DOUT, offset corrected, with DCH naming the channel. A code therefore leaves on the rising CLK 15 ns after its sampling edge. Code 128 is the middle of the range and one LSB is 3.906 mV differential at the DAC's nominal share of the top plate.

While RST_N is low, CLKS is held low and the selects are held with PHI_A low. RST_N is released on a falling CLK. A channel converts only once it has tracked since reset, so the first codes after reset are zero with DVALID low.

With TEST high, DOUT carries channel A's raw code and DOUT_B channel B's, both updated on channel B's edge, so that each A code is paired with the B sample taken 10 ns after it. DVALID marks those edges and DCH stays low. The production procedure fits a sine to both records and returns each channel's offset and gain and the skew between them. It then sets OFFSET_A and OFFSET_B so that their difference is the channels' measured offset difference rounded to whole LSB.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | differential input, 0.35 to 0.85 V each side |
| CLK | in | 100 MHz clock; its falling edge samples |
| RST_N | in | asynchronous reset, released on a falling CLK |
| VREFP, VREFN | in | DAC reference, 1.0 V and 0 V |
| OFFSET_A[4:0], OFFSET_B[4:0] | in | signed offset in LSB subtracted from each channel's code, saturating at 0 and 255 |
| TEST | in | high: raw codes of A on DOUT and of B on DOUT_B, at 50 MS/s each |
| DOUT[7:0] | out | normal mode: corrected codes of both channels, interleaved at 100 MS/s, on rising CLK |
| DOUT_B[7:0] | out | TEST mode only: channel B's raw code; zero in normal mode |
| DCH | out | channel of the code on DOUT (0 for A) |
| DVALID | out | DOUT holds a converted code |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Characteristics

RESULTS_TABLE

## Curves

PLOTS

## Device stress

STRESS

## Unmet rows

UNMET
