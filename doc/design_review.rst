Design review
=============

The plan of the converter was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. A second reading of the plan and the specification later added three cases (S1 to S3). Nothing was simulated in either reading. Cases T1 to T5, E1 to E3, L1 and L2 were met later, in pricing the CI runs, in the extracted sampler and in the routed logic, and are kept the same way. The table keeps every finding with its failing case, its severity, the fix (or the reason for none) and the run that covers it. Where that run does not exist yet, the table says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The divider toggles on every falling CLK, so a conversion that ends when its select rises gets 10 ns, and slow-corner codes lose their last bits.
     - serious
     - The deadline is the channel's own next tracking phase (rising CLK while its select is high), 15 ns after its sampling edge, where the conversion now starts (case L2).
     - ``adc`` bench at every corner: ``cut_conversions`` is held at zero by a goal, and ``eighth_decision_ns`` is printed.
   * - R2
     - The DAC range equals full scale and the offset is subtracted after quantisation, so a 0 dBFS tone clips by the channel's offset.
     - serious
     - Every SINAD and SNDR figure uses a -0.5 dBFS tone, leaving 7 LSB. Codes saturate before the subtraction.
     - ``adc`` and ``model`` benches use -0.5 dBFS. ``tests/test_model_correction.py`` forces 6 LSB of offset on one channel: the model gives under 32 dB before the tester's correction and over 46 dB after it. The ``sndr`` row runs the same correction on 20 mismatch samples at every corner.
   * - R3
     - While tracking 0.85 V the boosted gate reaches about 2 V, and the pull-downs would see up to 2 V across drain and gate.
     - serious
     - An NMOS cascode with its gate at VDD sits above both pull-downs. The main switch's and the bottom-plate switch's gate to bulk and the cascode's drain junction are the recorded exceptions (see T5).
     - ``stress`` bench at every corner: ``vmax_pair_v`` over every terminal pair derived from the netlist, held to 1.6 V, with the exceptions printed apart.
   * - R4
     - Sampling one slow ramp 10 ns apart reads any pedestal difference between the channels as skew.
     - serious
     - Each channel samples a rising and a falling ramp of about 1 mV/ps crossing at its own edge. Half the difference over the slope is its sampling instant.
     - ``skew`` bench. ``tests/test_measure.py`` checks that a pedestal alone reads no time and that a pedestal does not move a late channel's instant.
   * - R5
     - The skew budget was that of one switch, while the row judges the difference of two.
     - serious
     - 0.45 ps for one bsw, 0.64 ps for the difference, 2.4 ps with the mean.
     - ``skew`` bench prints each channel's sampling instant and pedestal as well as the difference, over 20 mismatch samples on the extracted sampler.
   * - R6
     - The last three decisions always see residues of a few mV, so they are always slow.
     - moderate
     - The loop is budgeted from a curve of decision time against overdrive.
     - ``make comparator-sweep`` records that curve in ``doc/comparator_overdrive.csv``. The ``adc`` bench prints ``eighth_decision_ns``.
   * - R7
     - Charge injection pulls both top plates down by 15 to 20 mV, so the first decision is made below the comparator bench's common mode.
     - moderate
     - The comparator bench runs at the lowest first-decision common mode that the sampler shows at slow_cold.
     - ``stress`` bench prints ``first_cm_v`` (0.565 V at slow_cold on the extracted sampler). The comparator decks print the common mode they use (0.557 V), and a goal keeps it at or below ``first_cm_v`` at slow_cold.
   * - R8
     - Reset is released on the edge that clocks the divider, so one channel can start converting a top plate that never tracked.
     - moderate
     - A channel is armed only after it has tracked since reset.
     - ``adc`` bench: a conversion of an untracked plate never decides and would count as cut. The ``logic`` bench's reset test (``tb/tiadc_reset_tb.sv``) releases reset with PHI_B falling 0.3 ns later and fails on any unknown output.
   * - R9
     - The co-simulation carries slow logic delays at every corner, so a settling delay that is too short at the fast corner never shows.
     - moderate
     - The settling path gets a minimum delay at the fast Liberty corner, and the DAC drivers are sized to settle within it at fast_hot.
     - ``flow`` bench: the hold check of that minimum delay at the fast Liberty corner, and the own row ``fast_settling_margin``. ``adc_fast`` runs the whole circuit at fast_hot with the routed fast delays.
   * - R10
     - The circuit fault that must move a model figure reruns the 20-sample sndr row at four corners.
     - moderate
     - Each fault is priced by the runs of its row. The layout fault is aimed at nominal skew at tt and the comparator fault at comparator_delay at slow_cold, one run each.
     - ``off_shield_side`` and ``comparator_tail_width`` faults, ``cdac_bit2_units`` aimed at the model bench's ``dac_weights`` row at tt (one run) and ``logic_offset_sign`` at the logic bench. The README's CI section records each bench's minutes.
   * - S1
     - At fast_hot the logic may give the DAC about 0.1 ns to settle, and no run compares the fast logic's delay with the DAC's settling or the comparator's reset.
     - serious
     - Same as R9. A scratch run of one DAC at ff and 85 C settles an MSB step to a quarter LSB in 0.23 ns from the logic edge, and the comparator bench resets in 0.07 ns at fast_hot. Scaling the logic's slow window of 0.58 ns to the fast corner gives about the same 0.23 ns, so the case is still open.
     - ``flow`` bench: ``settling_margin_ns`` is the routed CLKC rise less the DAC bit's rise at the fast corner with the 5 % derate, plus the 0.07 ns reset, less the 0.23 ns settling, held at zero or more by ``fast_settling_margin``.
   * - S2
     - In TEST mode, channel A's code and channel B's are ready on alternate edges, so a tester may pair A with the B sample taken 10 ns earlier, and reads about 408 ps of false skew.
     - serious
     - In TEST mode the logic holds A's code and updates DOUT and DOUT_B together on B's edge, so A's code is always paired with the B sample taken 10 ns after it, and DVALID marks only those edges.
     - The ``logic`` bench checks every TEST-mode pair against the model's held values, and the ``tester`` and ``model`` benches take their codes from the TEST outputs in the order that the logic gives them.
   * - S3
     - Two independent four-parameter fits give a phase difference with a sigma of about 0.27 ps at 16384 samples, so the tester row can pass or fail by luck.
     - moderate
     - After the per-channel fits, both channels are refitted at one common frequency, and the tester row takes the worst error over several noise seeds.
     - ``tester/procedure.py`` refits at one common frequency. The ``tester`` bench takes the worst error over four injected skews and three noise seeds, and ``tests/test_tester.py`` checks both signs of skew, the aliased tone and mis-paired records.
   * - T1
     - Priced from the first landing's runs, with 28 % more for the extracted sampler, the planned benches come to about 410 CPU minutes (56 minutes on 8 cores), and a slow-corner adc run on the extracted sampler passes its 20-minute limit.
     - serious
     - The offset row runs at two corners, every fault is aimed at one run, both configurations run side by side (``make signoff``), and the adc bench's limit follows its extracted run.
     - The README's CI table, from the CI run of this landing.
   * - T2
     - A parameter set of the model built from a two-ramp transient, an offset search and a sampled sine costs 2 to 3 CPU minutes, so the model bench's 80 sets cost 150 to 250.
     - serious
     - One ngspice session a set, the offset by bisection with ``alterparam``, the nonlinearity from a DC sweep of the switch, the noise from ``.noise``.
     - ``model/parameters.py`` takes a set from one session, with the comparator searched by ``alter`` in place of ``alterparam`` and ``reset``, which reloaded the core at about 10 s a step. A DC sweep can't hold a bootstrapped switch on, so the nonlinearity comes from the tracking lag behind a slow sweep. A set costs 70 to 100 CPU seconds, so the model bench is the largest item of CI (README).
   * - T3
     - At reltol 1e-4 the sfdr figures are 85 to 97 dBc and the simulator's own spurs sit near 93 dBc, so no tolerance judged against the figure can be met.
     - serious
     - The sfdr bench stays at reltol 1e-3, 24 dB under the 54 dBc limit. The 1e-4 and 1e-5 figures are recorded once outside CI. The layout fault is aimed at nominal skew at tt, one run.
     - ``sfdr`` bench of ``signoff/sampler.toml``; the tighter runs in the README.
   * - T4
     - Once the sampler is drawn every bench simulates its extraction, so a slip in ``bsw.spice`` or ``clkgate.spice`` moves no figure and only LVS sees it.
     - serious
     - Circuit faults go into ``cdac.spice`` or ``comparator.spice``.
     - The ``comparator_tail_width`` fault (tail switch typed 0.8 um), caught by ``comparator_delay`` at slow_cold.
   * - T5
     - Magic's SG13G2 extraction has no isolbox device, and the kit's KLayout LVS deck gives no net capacitance, so the cascodes and bottom-plate switches in isolated p-wells could not be extracted.
     - serious
     - Those devices return to the substrate. The cascodes' drain junction and the bottom-plate switch's inverted gate go above 1.6 V to bulk and are recorded exceptions beside the main switch's gate to bulk.
     - ``stress`` bench prints the exceptions under their own names and holds every other pair to 1.6 V. LVS and extraction of the sampler in ``signoff/sampler.toml``.
   * - E1
     - Found on the first extracted sampler: each top plate coupled 2.9 fF more to its own input than to the other through the wiring, so about 0.5 % of the input's change during a conversion reached the held value. The whole converter fell to 46.6 dB at slow_cold.
     - serious
     - The switch pair's dummies are drawn as mirrors of the main fingers and the TOP band runs between both input bands, which balances the couplings to within 0.005 fF.
     - ``adc`` bench's function rows at every corner, on the extracted sampler.
   * - E2
     - Found on the first extracted sampler: the clock gate's wiring on the divider's nets delayed the select's fall from 1.05 to 2.37 ns after the CLK edge at slow_hot, which took 1.3 ns from every conversion and left 0.3 ns to the 15 ns deadline.
     - serious
     - The divider's latch, delay chain and select drivers sit together in the clock gate, and seven of its drivers were resized. The select falls 1.24 to 1.33 ns after CLK at slow_hot and still 0.35 ns after CLKS at ff, 1.32 V and -40 C. Since case L2 the select's fall no longer starts the conversion.
     - ``adc`` bench's conversion_time and cut_conversions rows at every corner.
   * - E3
     - Extraction raised the skew sigma at slow_hot from 0.53 to 0.89 ps, because the select nets carry several times the wire load that the schematic estimated. Mean plus 3 sigma rose from 1.74 to 2.83 ps, close to the 3 ps row.
     - moderate
     - None yet. The row holds at every corner, and the layout fault shows that a one-sided load of 13 fF on OFF moves a channel by 5 ps.
     - ``skew`` bench, 20 samples at four corners on the extracted sampler.
   * - L1
     - Found when the logic was first routed: the loop's path delays at the slow Liberty corner were twice the hand estimates, and with them the whole converter cut every conversion at slow_hot.
     - serious
     - The loop's gates are placed by hand from the kit's cells, the pointer is a one-hot token, and the last bit selects between two corrected codes in front of the DOUT flops (``doc/failures.md``).
     - ``flow`` bench at both Liberty corners, and the delay tables that the co-simulation takes from it, kept equal to the routed logic by the ``[[rebuilt]]`` check.
   * - L2
     - Starting a conversion on the falling CLK instead of the select's fall (1.24 to 1.33 ns later at slow_hot) gives back a nanosecond, but at the fast corner the first CLKC could rise before the switch has opened, 0.145 ns after the edge at fast_hot.
     - serious
     - A minimum delay of 0.3 ns from the falling CLK to CLKC's rise at the fast Liberty corner, 0.51 ns routed. The co-simulation delays the falling CLK into the logic by the routed start path's excess over CLKC's settling rise.
     - ``flow`` bench's hold slack at the fast corner; ``adc`` bench's conversion_time at every corner; ``tests/test_model_run.py`` shows that a late select no longer changes a code.
   * - U1
     - Each comparator output clocks eight DAC-bit flops and feeds three loop gates, 31 fF of pins in the slow Liberty before any wire, while the comparator decks loaded it with 4.5 fF, the whole-circuit runs passed it to a bridge with no load, and STA drove it from a buf_4. With that load the whole converter at slow_hot cut every conversion.
     - serious
     - ``flow/logic_loads.py`` writes the routed logic's pin and wire capacitance on every net it takes from the analog core into ``cells/logic_loads.spice``, which the co-simulated logic, the block runs, the comparator decks and the sampler decks instance. The comparator has an output stage for that load and a clock input stage that spares the logic's NOR3, and its benches drive CLKC from the kit's own nor3_2.
     - ``[[rebuilt]]`` keeps the include equal to the routed logic. ``comparator`` (comparator_delay at slow_cold) and ``comparator_offset`` on the real load. ``adc`` at every corner: function rows, ``cut_conversions`` and ``conversion_time``.
   * - U2
     - The SDC bounded the paths from the ready clocks to CLK at 1.8 ns, from an eighth decision 13.8 ns after the edge, while the slowest conversion at slow_hot ended near 14.3 ns, and ``-ignore_clock_latency`` left the ready clocks' own network out.
     - serious
     - ``flow/reading_edge.py`` records the slowest eighth decision of an ``adc`` run at slow_hot in ``flow/reading_edge.tcl``, and the SDC bounds those paths by what it leaves before the reading edge, less the latest CLK arrival at any flop, with the ready clocks' latency in the path.
     - ``flow`` bench's setup slack at the slow corner, which reads -0.30 ns against the record of 14.27 ns and stands in ``signoff/pending`` until the loop ends earlier. The own row ``last_decision`` and the goal ``reading_edge_headroom_ns`` fail CI when a run's slowest conversion at slow_hot comes later than the record.
   * - U4
     - The SDC put 10 fF on each DAC bit and 25 fF on CLKC, while the MSB's pre-driver draws about 20 fF and the comparator's clock pin 30 to 59 fF as it was redesigned.
     - moderate
     - ``flow/analog_ports.py`` measures the charge of each cdac input and of CLKC at the slow and fast Liberty's conditions, and the comparator's output edges into the routed load, from which it picks the kit buffer that STA puts on the comparator outputs. It also gives the comparator's reset and clock delay that count towards the DAC's window. All of it goes into ``flow/analog_ports.sdc``.
     - ``[[rebuilt]]`` keeps ``flow/analog_ports.sdc`` equal to the runs. ``flow`` bench: slack at both corners and ``fast_settling_margin``.
   * - U11
     - With a 55 % clock at slow_hot a CLK edge 40 ps after a comparator decision never reached the co-simulated logic, which then neither read nor cleared that channel (SINAD 8.6 dB).
     - serious
     - d_cosim cut the analog step short after an input that changed its outputs and dropped the input queued 1.8 ps behind it. Every logic input now posts an analog breakpoint, so each step ends on one input event. CLKC's delay became a latch of two delay elements, because a withdrawn CLKC rise came back after a rejected step (``doc/failures.md``).
     - ``cosim_edges`` bench: decisions 0 to 50 ps before and after every CLK edge at both delay tables, own row ``cosim_missed_edges`` at zero, and the fault ``cosim_no_input_marks``. The 55 % run at slow_hot, outside CI (``sweeps/duty.toml``).
   * - P1
     - The last bit selected between two corrected words in front of eight DOUT flops, and DONE between four cut counts in front of eight CUTS flops, so a last decision on the reading edge could let each flop resolve its own way and turn 0x7F or 0x80 into 0x00 or 0xFF.
     - serious
     - Each channel's last bit and DONE enter one CLK flop each on the reading edge, the upper bits one shared set, and DOUT and CUTS are formed from them on the next edge, one period later.
     - ``logic`` bench: ``tb/tiadc_edge_tb.sv`` puts the eighth decision within 2 ps of the edge and forces both flops each way (own row ``reading_edge_error``, at most 1 LSB), and a check of the routed netlist that each of the four nets reaches exactly one CLK flop (own row ``reading_edge_flops``).
