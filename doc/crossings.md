# Crossings of the supply, temperature and process ranges

The four signed-off corners pair slow transistors with low supply and fast transistors with high supply, and they keep the passives on the same side as the transistors. The specification's ranges (1.08 to 1.32 V, -40 to 85 C, every process corner) also hold the crossings below, which CI does not run. We ran each block's shortest benches once at each of them, and the whole converter once at the crossing that came closest to a limit. The crossings are defined as corners in `sweeps/corners.toml`. `sweeps/crossings.toml` includes `signoff/tiadc.toml` with them, and `sweeps/crossings_sampler.toml` includes `signoff/sampler.toml`, so the benches, cells and limits are those of sign-off. `make crossings` reruns the tables into `build/crossings` (CROSSING_ADC names the crossing of the whole-converter run, JOBS_CROSSINGS the cores).

| Crossing | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ss_high_cold | ss | 1.32 V | -40 C | wcs |
| ff_low_hot | ff | 1.08 V | 85 C | bcs |
| ff_high_cold | ff | 1.32 V | -40 C | bcs |
| sf_low_cold | sf | 1.08 V | -40 C | typical |
| sf_low_hot | sf | 1.08 V | 85 C | typical |
| fs_low_cold | fs | 1.08 V | -40 C | typical |
| fs_low_hot | fs | 1.08 V | 85 C | typical |
| tt_passives_wcs | tt | 1.2 V | 27 C | wcs |
| tt_passives_bcs | tt | 1.2 V | 27 C | bcs |
| ss_passives_bcs | ss | 1.08 V | -40 C | bcs |
| ff_passives_wcs | ff | 1.32 V | 85 C | wcs |

The reference is 1.0 V at every crossing, as at the signed-off corners. Every block passed at every crossing, and the whole converter passed at ss_high_cold.

## Sampler

The skew, startup and stress benches simulate the sampler's extracted netlist (Magic, capacitance only) with the schematic `cdac` as its load, and the sfdr bench the extracted sampler with its DAC load. `signoff` labels the first three "on the schematic" because the `cdac` in the deck is a schematic. The skew bench ran without mismatch, which is the skew_nominal row.

| Crossing | skew_ps (`skew`) | cycles (`startup`) | sfdr_a_dbc (`sfdr`) | sfdr_b_dbc (`sfdr`) |
|---|---|---|---|---|
| ss_high_cold | -0.025 | 2.5 | 72.64 | 75.85 |
| ff_low_hot | -0.010 | 2.5 | 76.11 | 75.99 |
| ff_high_cold | -0.011 | 2.5 | 74.82 | 77.54 |
| sf_low_cold | -0.015 | 2.5 | 76.03 | 81.37 |
| sf_low_hot | -0.279 | 2.5 | 78.08 | 79.87 |
| fs_low_cold | 0.004 | 2.5 | 72.97 | 75.09 |
| fs_low_hot | -0.027 | 2.5 | 78.27 | 84.19 |
| tt_passives_wcs | -0.023 | 2.5 | 76.02 | 78.10 |
| tt_passives_bcs | 0.107 | 2.5 | 77.49 | 77.87 |
| ss_passives_bcs | -0.343 | 2.5 | 71.47 | 74.44 |
| ff_passives_wcs | -0.003 | 2.5 | 79.93 | 77.30 |
| Limit | within 3 ps | at most 3 | at least 54 dBc | at least 54 dBc |

The sfdr bench runs at reltol=1e-3, where the simulator's own spurs lie near 78 dBc, so the figures above mostly measure the simulation and only show that the switch is far from the limit.

The stress bench gives the largest voltage across any terminal pair of a sampler MOS (vmax_pair_v), the two recorded exceptions apart, and the lowest top-plate common mode 0.3 ns after a sampling edge (first_cm_v), which is the comparator's first-decision common mode.

| Crossing | vmax_pair_v (V) | Largest pair | vgb_switch_v (V) | vdb_cascode_v (V) | first_cm_v (V) |
|---|---|---|---|---|---|
| ss_high_cold | 1.539 | cascode drain to source, B | 2.013 | 2.013 | 0.5567 |
| ff_low_hot | 1.313 | cascode drain to source, B | 1.754 | 1.754 | 0.5566 |
| ff_high_cold | 1.502 | last reset inverter, gate to output | 1.972 | 1.972 | 0.5466 |
| sf_low_cold | 1.447 | cascode drain to source, B | 1.786 | 1.786 | 0.5612 |
| sf_low_hot | 1.390 | cascode drain to source, B | 1.779 | 1.779 | 0.5616 |
| fs_low_cold | 1.395 | cascode drain to source, B | 1.782 | 1.782 | 0.5598 |
| fs_low_hot | 1.324 | cascode drain to source, A | 1.773 | 1.773 | 0.5604 |
| tt_passives_wcs | 1.440 | cascode drain to source, A | 1.899 | 1.899 | 0.5595 |
| tt_passives_bcs | 1.411 | cascode drain to source, A | 1.871 | 1.871 | 0.5536 |
| ss_passives_bcs | 1.434 | cascode drain to source, B | 1.773 | 1.773 | 0.5590 |
| ff_passives_wcs | 1.513 | last reset inverter, gate to output | 1.989 | 1.989 | 0.5541 |
| Limit | at most 1.6 | | recorded | recorded | |

The cascode pair is the drain to source of the NMOS cascode between a boosted gate and its pull-down, 0.3 to 0.4 ns after that channel's sampling edge. The reset inverter pair is the gate to output of the clock gate's last reset inverter (RST_D to RST_G), 0.15 ns after reset is released. Slow transistors at high supply give the largest value, 1.539 V at ss_high_cold, which is 26 mV above fast_hot (1.513 V on the same layout). The recorded exceptions also peak there, at 2.01 V against 1.96 V at fast_hot.

## Comparator

Both comparator benches simulate the comparator's schematic with wire loads. Their decks apply 0.557 V of common mode, and that must never lie above the first-decision common mode of the crossing. At five crossings the stress bench gives a lower first_cm_v, so both benches were run again there with the deck's `vcm` parameter just under it (`signoff sim -j 1 sweeps/crossings.toml comparator --corner ff_high_cold --at vcm=0.5465 --samples 0 --schematic`, and the same for `comparator_offset` with `--samples 6`). The table gives those reruns, and the common mode is the one that each bench printed (vcm_v). The decision time is the longer of the bench's two decisions at 1 mV overdrive. The offset is mean less and plus 3 sigma over 6 mismatch samples, so its sigma is a rough estimate beside the 20 samples of the comparator_offset row.

| Crossing | Common mode (V) | Decision time (ns, `comparator`) | Offset, 3 sigma (LSB, `comparator_offset`) |
|---|---|---|---|
| ss_high_cold | 0.5566 | 0.520 | -2.24 to 2.06 |
| ff_low_hot | 0.5566 | 0.451 | -3.21 to 3.50 |
| ff_high_cold | 0.5466 | 0.317 | -2.53 to 2.44 |
| sf_low_cold | 0.5570 | 0.569 | -2.36 to 2.33 |
| sf_low_hot | 0.5570 | 0.566 | -2.81 to 2.99 |
| fs_low_cold | 0.5570 | 0.538 | -2.47 to 2.53 |
| fs_low_hot | 0.5570 | 0.558 | -3.01 to 3.26 |
| tt_passives_wcs | 0.5570 | 0.462 | -2.60 to 2.64 |
| tt_passives_bcs | 0.5535 | 0.459 | -2.60 to 2.62 |
| ss_passives_bcs | 0.5570 | 0.750 | -2.27 to 2.21 |
| ff_passives_wcs | 0.5541 | 0.360 | -3.01 to 3.06 |
| Limit | | at most 1.2 | within 6 |

At 0.557 V the five rerun crossings gave decisions at most 7 ps faster and offsets within 0.02 LSB of the table, so the lower common mode hardly matters at these fast corners. The first-decision common mode falls with fast transistors, high supply and bcs passives. For comparison, the same layout gives 0.5644 V at slow_cold, 0.5567 V at tt and 0.5478 V at fast_hot. The slowest decision stays at the slow, low and cold end (0.750 ns at ss_passives_bcs), where the comparator_delay row is stated.

## Whole converter at ss_high_cold

Relative to its limit, the stress figure at ss_high_cold (1.539 V of 1.6 V, 3.8 % margin) came closest of every block run. The next were the stress figures at ff_passives_wcs (5.4 %) and ff_high_cold (6.2 %), and outside stress the startup count (2.5 of 3 cycles, 17 % at every crossing). So the whole converter ran at ss_high_cold (`adc` bench, extracted sampler with the schematic `cdac`, comparator and co-simulated logic).

| Row | Figure | Limit |
|---|---|---|
| function, sine-fit SINAD | 49.23 dB | at least 44 dB |
| cut_conversions | 0 | 0 |
| conversion_time, sampling edge to the eighth decision | 11.31 ns | at most 15 ns |
| analog_power | 386.3 uW | at most 1300 uW |

The model_agreement row was not measured, because the real-number model is not built yet and the bench prints no max_error_lsb.

## Cases to keep

No row missed its limit at any crossing. Two cases lie outside what the signed-off corners show, and both are worth keeping in mind:

- The comparator decks' 0.557 V lies above the first-decision common mode at ss_high_cold, ff_low_hot, ff_high_cold, tt_passives_bcs and ff_passives_wcs, by up to 10 mV. The reruns at each crossing's own common mode moved no figure by more than 7 ps or 0.02 LSB.
- Device stress and the recorded exceptions peak at slow process and high supply (ss_high_cold), a pairing that none of the four corners makes. The margin there is 61 mV.

## Run time

The runs shared the machine with other simulations, so wall times are long against CPU time.

| Runs | Cores | CPU time | Wall time |
|---|---|---|---|
| comparator, 11 crossings | 3 | 0.4 min | 0.2 min |
| comparator_offset, 11 crossings, 6 samples and the nominal | 3 | 5.7 min | 2.1 min |
| both comparator benches again at 5 crossings' own common mode | 1 | 5.0 min | 5.2 min |
| comparator, skew, startup and stress, 11 crossings | 3 | 69.7 min | 28.2 min |
| sfdr, 11 crossings | 2 | 81.2 min | 47.8 min |
| stress at tt, fast_hot and slow_cold, for the common mode | 1 | 8.0 min | 8.9 min |
| adc at ss_high_cold | 1 | 17.7 min | 18.1 min |
