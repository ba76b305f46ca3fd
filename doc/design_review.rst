Design review
=============

Each finding of the review of the architecture has a row below with its failing case, its severity, the fix taken into the design and the test or run that covers it. A row is marked pending where the part that carries the fix is not built yet, and it then stands in the sign-off pending list as well.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 22 6

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - O1
     - M11 at L = 1 um is about 690 um wide with Cgg near 3 pF, so p2 falls to 60 to 90 MHz, in the range of the unity-gain frequency.
     - critical
     - M3, M4 and M11 start at L = 0.5 um with equal current density. The sizing module prints p2, p3 and 1/(RZ C1) at every corner.
     - the sizing module's report (``make sizing``), which prints p2, p3 and 1/(RZ C1) at every corner; the ``loop`` bench's phase margin on the schematic at every corner and level (64.7 degrees at worst on the plain schematic and 60.8 degrees on the parasitic-aware one, both at ss_125 with res and cap low)
     - done on the schematic
   * - O2
     - With single-unit LSB and terminating weights, the CDAC's smallest weights sit half a pitch off the array's centre.
     - major
     - 128 half-size units, every weight an even count placed point-symmetrically. capm shapes and resistor bodies carry the device property.
     - the centroid test of cdac6, which traces each capm's top and bottom plate nets, and its case with bit 4 wholly in one half, which fails; the ``pair_off_centroid`` fault
     - done
   * - O3
     - ``make`` overwrote the committed views in place, so ``rebuilt`` compared each view with itself.
     - major
     - Every view is written under ``build/`` and ``[[rebuilt]]`` pairs each committed folder with its built twin.
     - fault ``stale_view``, caught by ``rebuilt``
     - done
   * - O4
     - A dummy with both strips on the ring supply shorts the drain that it shares with its neighbour.
     - major
     - A dummy's shared strip takes its neighbour's net; its gate and outer strip go to the ring's supply. The netlister writes every dummy as a device.
     - ``signoff`` LVS of ``pair`` (40 devices and 6 ports match in ``signoff run signoff/opamp.toml --only lvs`` at commit f584eaa); the pair netlist test; the own dummies check
     - done
   * - O5
     - li1 and licon have no current-density figure in the technology LEF.
     - minor
     - li1 and licon carry at most one finger's current for each gate edge that their contact strip borders, so a strip shared by two fingers carries both and li1 never routes between strips. The check's report states the rule.
     - current-density case of a contact strip at a row end carrying two fingers' current, which fails
     - done
   * - B1
     - The kit's channel noise is about 3.4 times the long-channel value in power, so the lecture's noise expression is a factor of 2 low in density.
     - major
     - The sizing module fits each device's thermal-noise factor from a one-device noise run and prints both figures. The pair is at least 20 um2 per side.
     - the noise test of the sizing module (9.29 against 10.25 nV per root Hz at tt_27 with fitted factors, 6.36 with the long-channel one); ``noise.vn_1mhz_nv`` needs the noise bench, which is not built
     - partly done
   * - B2
     - An offset sigma of 2.41 mV over 40 samples against 2.5 mV fails on some seeds, and gm3 = gm1 cannot tell the two formula forms apart.
     - major
     - The hand figure is aimed at 2.0 mV or less. The formula test runs on skewed cases with gm3/gm1 near 3 and near 0.3.
     - the offset-form test on the skewed cases, which sides with (gm3/gm1)^2; the offset_sigma row over 40 samples on the schematic at every corner (2.07 mV at worst at the first sizing); ``make mc RUNS=200``, which gave 1.64 mV at worst after the resize
     - partly done
   * - B3
     - A 0.14 um met1 strap at 300 uA passes at ss_125 against the 90 C figure.
     - minor
     - Each limit is derated from 90 C by Black's law with n = 2 and Ea = 0.9 eV.
     - a 0.14 um met1 case at 300 uA at ss_125 that fails, and one just inside the derated limit that passes
     - done
   * - B4
     - The estimated CI time was about 50 minutes on 2 cores.
     - note
     - None in the design. The time of each whole sign-off run is recorded.
     - the time per check group of each whole ``signoff run``. In the clean-clone CI run of this release the whole of ``.ci/run`` took 685 s on 2 cores, with spec 148 s and faults 159 s the largest parts.
     - done
   * - L1
     - The 15 corners never move RZ or CC, and ff at -40 C with res and cap high drops the phase margin to 28.6 degrees.
     - critical
     - The sizing module and the ``loop`` bench are run at the passive extremes at ff_m40, ss_125 and sf_125, and the six crossings stay corners of the sign-off.
     - the six passive crossings, kept as corners of the sign-off configuration, where every row is judged. At the first sizing the phase margin fell to 51.4 degrees with res and cap low, and RZ, CC, the load and the bias mirror were resized until it held 58.1 degrees. The committed sweep of the kit's res_high_po_0p35 from L = 0.5 um to 40 um (``make sweeps``) fits 963 Ohm of head per segment against 995 Ohm per um of body at 27 C. The head moves by -0.7% at -40 C and +1.6% at 125 C, a quarter of the body's rate, so the head does not move RZ with temperature as the failing case assumed. The resize for margin set RZ to 1.0 kOhm, two segments of 2.0 kOhm in parallel, which are only 52% body (a listed miss).
     - done on the schematic
   * - L2
     - At cold corners the follower leaves its working range at 0.7 V and 1.1 V, while gain and bandwidth were judged at 0.9 V only.
     - critical
     - ``loop`` and ``dc`` are judged at 0.7 V, 0.9 V and 1.1 V, and ``step`` prints its static error at both ends.
     - the ``loop`` and ``dc`` rows at the three levels on the schematic (gain 68.0 dB at sf_m40 and 1.1 V, GBW 43.6 MHz at fs_m40 and 0.7 V), and the step bench's static error at both ends; the ``swing`` bench is not built
     - partly done
   * - L3
     - Halving the tail raised the worst settling only from 39.4 ns to 43.9 ns against 60 ns.
     - major
     - The sizing module predicts each fault's rows at every corner. A fault that the design does not catch stays an entry and a listed miss.
     - the sizing module's fault prediction (42.9 ns with the tail halved, against 60 ns); the ``tail_half_settling`` entry, which is uncaught and listed
     - done

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 22 6

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - Vias
     - The current-density check judged segments by width only, so one via between a wide met1 track and a wide met2 strap could carry almost four times its derated limit at 125 C.
     - major
     - The routing record lists every via and contact group with its layer, cut count, box and the terminals it feeds. The router chooses the count from the design current, and the check counts the cuts in the GDS and fails where cuts times the derated per-cut limit is below the current at any corner.
     - current-density case of a single via1 cut at 300 uA, which fails; the bus vias of ``bias_mirror`` and ``load_mirror`` are drawn with three cuts
     - done
   * - Wiring
     - The centroid check read device names from the gate properties, so a row wired AABB under labels that read BAAB passed, with centroids a whole finger pitch apart.
     - major
     - Each unit is assigned to its device from the nets traced in the GDS to its gate and to the strips on both sides. A unit whose property disagrees with its traced device fails.
     - centroid test of a relabelled gate; fault ``pair_wiring_swap``
     - done

Binding rows on the schematic
-----------------------------

The third review's cases T1 and T2 led to a resize before the op-amp is laid out. The pair went from 40/0.5 to 80/0.5 per side, for the offset and for the tail's headroom at 0.7 V. The bias mirror went from L = 2 um to 1.25 um at the same W/L, because its gates loaded the bias node so heavily that MB's 20 uA took about 25 ns to restore it after a step, which left a slow tail on the settling and a doublet near 21 MHz in the loop. M12 went from 300 uA to 400 uA with M11 widened to the same current density, CC from 12 to 15 units (1.41 pF), and RZ from 1.15 kOhm to 1.0 kOhm, which the cold crossing with res and cap high (ff_m40) needed once gm1 grew. The load mirror's M3 and M4 now swap outer and inner places between its two rows. The table gives each binding row's worst over the 21 corners and three input levels, with the design aims on the parasitic-aware schematic that leave room for the layout. The old sizes are those of commit f584eaa (its CI run, whose netlists carried no junction areas), and the new ones those of commit fa3f1a6 (``make sim-aware``, and ``make mc RUNS=200 SCHEMATIC=build/aware/opamp.spice`` for the offset).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Old sizes, schematic
     - New sizes, schematic
     - New sizes, parasitic-aware
     - Aim
   * - dc_gain
     - at least 66 dB
     - 68.0 dB (sf_m40, 1.1 V)
     - 67.6 dB (sf_m40, 1.1 V)
     - 67.6 dB (sf_m40, 1.1 V)
     - 67 dB
   * - gbw
     - at least 40 MHz
     - 43.6 MHz (fs_m40, 0.7 V)
     - 51.3 MHz (fs_m40, 0.7 V)
     - 46.2 MHz (fs_m40, 0.7 V)
     - 42 MHz
   * - phase_margin
     - at least 55 degrees
     - 58.1 (ss_125, res and cap low)
     - 64.7 (ss_125, res and cap low)
     - 60.8 (ss_125, res and cap low)
     - 58 degrees
   * - settling
     - at most 60 ns
     - 51.1 ns (fs_m40)
     - 36.9 ns (ss_125, res and cap high)
     - 43.2 ns (ss_125, res and cap high)
     - 55 ns
   * - supply_current
     - at most 600 uA
     - 427 uA (sf_125)
     - 531 uA (sf_125)
     - 531 uA (sf_125)
     - 550 uA
   * - offset_sigma
     - at most 2.5 mV
     - 2.07 mV (fs_125, 40 samples)
     - 1.51 mV (ff_125, 40 samples, in ``make check``'s sign-off run)
     - 1.47 mV at 0.9 V, 1.64 mV at 0.7 V and 1.46 mV at 1.1 V (200 samples, worst of tt_27, ss_m40 and fs_125)
     - 1.8 mV

On the plain schematic of the old sizes with junction areas, the phase margin was 56.4 degrees at ss_125 with res and cap low and the GBW 43.4 MHz at fs_m40 and 0.7 V. The sizing module's offset sigma, with the mirror's share as (gm3/gm1)^2, lies within 3% above each of the nine 200-sample figures (1.55, 1.48 and 1.47 mV by hand against 1.52, 1.44 and 1.43 mV at tt_27, from 0.7 V to 1.1 V), while the board's (gm1/gm3)^2 gives 3.9 mV at tt_27 and 0.9 V.

Own-check audit
---------------

A reading of every own check and test against the project's rules, with small scripts run on copies and a draw of twelve one-line mutations of the product code (seed 20261225, four survivors), found the cases below. Each is mended in product code and has its test, or stands as a listed miss.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The current check counted a dummy's gate as a current-carrying edge, so a strip between a row's last finger and its dummy was allowed two fingers' current.
     - major
     - A strip may carry one finger's current for each finger edge that it borders, plus the leakage of the dummies whose gates it borders.
     - ``test_strip_at_a_row_end_with_two_fingers_fails``, ``test_strip_at_a_row_end_with_one_finger``, ``test_strip_between_two_dummies_carries_only_leakage``
   * - A2
     - A routing-record item with no feeds read as zero current and passed, and the router sized it at minimum width.
     - major
     - The router refuses to record or size an item that feeds no terminal, and the check fails on one.
     - ``test_item_that_feeds_nothing_fails``, ``test_recording_an_item_that_feeds_nothing_fails``, ``test_sizer_without_a_design_current_fails``
   * - A3
     - The per-layer worst item of the current check and the design currents' largest value per temperature had no test with unequal values in both orders.
     - minor
     - None needed in the code.
     - ``test_worst_segment_of_a_layer_in_either_order``, ``test_design_currents_take_the_greatest_magnitude_in_either_order``
   * - A4
     - The sizing module defined the planted faults a second time, so its prediction of ``tail_half_settling`` could drift from the patch that ``signoff`` plants.
     - major
     - The prediction applies each patch of a ``spec:`` fault in the sign-off configuration to a copy of the cell sources and sizes the netlist that the copy writes. A patch that does not apply or changes nothing is refused.
     - ``test_fault_netlist_is_what_make_writes_from_the_patched_sources``, ``test_fault_that_does_not_apply_is_refused``, ``test_fault_that_leaves_the_netlist_unchanged_is_refused``
   * - A5
     - The report's p3, z1, z(RZ), 1/(RZ C1), pole pair and crossover were never compared with ngspice.
     - minor
     - Each is compared at tt_27 and 0.9 V, within 30%, with the roots of rational fits of the open loop's .ac response with RZ in place and shorted. ngspice's pole-zero analysis was tried first and gave up at its iteration limit with zeros that the response does not show. 1/(RZ C1) reads 228 MHz against 384 MHz (a listed miss), because C1 is not small beside C and CL.
     - ``test_mirror_pole_against_the_open_loop_fit``, its four siblings and ``test_crossover_of_the_pole_zero_model_against_the_open_loop``; ``test_pole_added_by_rz_against_the_open_loop_fit`` is a strict xfail
   * - A6
     - The CDAC load check compared the hand figure with the first corner when tt_27 was missing, set the wiring to zero without ``--gds`` and skipped schematic lines it could not read.
     - major
     - Each of the three fails. ``wiring_figure`` is tested against a sum written out from areas and perimeters.
     - ``test_hand_figure_without_a_nominal_corner_fails``, ``test_hand_figure_needs_both_schematic_and_gds``, ``test_garbled_line_in_the_schematic_fails``, ``test_wiring_figure_counts_the_driven_net_on_every_metal``
   * - A7
     - The centroid limit (5 nm), the dummies grid tolerance (5 nm) and the capacitance agreement (10%) were tested only at twice the limit or more.
     - minor
     - Cases at the smallest step past each limit: the next float above 5 nm and a gate moved by 41 nm for the centroid, 6 nm for the grid, 10.01% either side for the capacitance.
     - ``test_offset_up_to_one_grid_step_passes``, ``test_moved_gate_in_the_gds``, ``test_grid_position_moved``, ``test_agreement_limit_either_side``
   * - A8
     - A sizing test replaced a line with identical text, a resistor test judged the test file's own helper, and the resistor's head and body figures were typed in with no sweep behind them.
     - minor
     - The count refusals went with the fault copies. The resistance measurement and its fit are product code, and the sweep is committed as a generator beside its output.
     - ``test_fault_that_is_not_a_patch_or_is_missing_is_refused``, ``test_fit_gives_back_the_review_figures``, ``test_body_dominates_the_heads`` (a strict xfail)
   * - A9
     - The view tests carried their own LEF reader and judged the LEF's size, cover and pins, which ``signoff``'s ``lef`` check judges.
     - minor
     - Those tests and the reader are removed. The pin list and the symbol are still tested.
     - ``signoff``'s ``lef`` check; ``test_pair_pins_in_netlist_order``, ``test_symbol_loads_under_kit_xschemrc``
   * - A10
     - The design review cited 24 devices for the pair's LVS where ``signoff`` prints 40.
     - minor
     - Corrected in the O4 row, naming the run.
     - ``signoff``'s ``lvs`` check
   * - A11
     - A random mutation that swapped the arguments of the passive-extremes table of the sizing report survived, because no test reached that section.
     - minor
     - The report is tested on a sizing with a passive corner.
     - ``test_report_prints_the_passive_extremes_apart``
   * - A12
     - A mutation that doubled the symbol's half width survived, because the tests checked pin names and order only.
     - minor
     - The pin places of two symbols are tested against figures worked out from the drawing rules.
     - ``test_symbol_pin_places``
   * - A13
     - A mutation that changed the own checks' exit status on too few arguments from 2 to 4 survived.
     - minor
     - The exit statuses 0, 1 and 2 are tested.
     - ``test_too_few_arguments`` and the rest of ``tests/test_checks_main.py``
   * - A14
     - The sizing report's columns carried a width field that nothing read, which no mutation can catch.
     - note
     - The field is deleted.
     - none needed
   * - A15
     - The pending list lacked the next release's parts.
     - minor
     - The dynamic comparator, the bootstrapped switch, the SAR logic, the 8-bit CDAC and the linearity loop each have a row of their own.
     - the pending list that CI prints

Third review
------------

The third review read the plan and the figures measured on the schematic, and looked for faults in laying out the op-amp whole, extracting it and signing it off within CI's time.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 22 6

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - The schematic carries no junction or wiring capacitance, so its 58.1 degrees of phase margin at ss_125 with res and cap low may fall below 55 degrees after extraction (an estimate of 2.7 to 4.9 degrees lost).
     - critical
     - The netlister writes each finger's junction areas and perimeters, and the sizing is checked on a schematic that also carries the wiring of each extracted cell and an allowance for the routes between cells. On that schematic the old sizes gave 52.2 degrees at ss_125 with res and cap low and 39.6 MHz at fs_m40 and 0.7 V. The op-amp was resized (see the table below) to 60.8 degrees and 46.2 MHz there.
     - the ``loop`` bench on the parasitic-aware schematic at every corner and level (``make sim-aware``); the junction areas against the drawn strips and the extracted pair (``test_every_finger_takes_its_share_of_the_drawn_strips``, ``test_drain_junction_against_the_extracted_pair``); the extracted op-amp is not built
     - done on the schematic
   * - T2
     - The extraction renumbers the devices, so its 40 fixed-seed offset samples are a fresh draw, which a true sigma of 2.07 mV fails about one time in eight.
     - critical
     - The offset sigma is aimed at 1.8 mV or less over 200 samples at tt_27, ss_m40 and fs_125 and at each input level, with the pair and mirrors netlisted finger by finger. The pair was widened to 80/0.5 per side, and the project's own rows hold the offset at 0.7 V and 1.1 V to the same limit over the same 40 samples.
     - ``make mc RUNS=200`` at the three corners on the parasitic-aware schematic: 1.64 mV at worst (ss_m40, 0.7 V); the extracted op-amp's draw is not built
     - done on the schematic
   * - T3
     - The RC-extracted transient benches and the faults' re-runs and re-extractions are not timed, so CI may run past 60 minutes.
     - major
     - Each bench is timed at one extracted corner and the budget is written as runs times seconds, faults included. The step's time step and window are coarsened first, only as far as they still resolve 0.4 mV.
     - the time per check group of each whole ``signoff run``
     - pending
   * - T4
     - Under the kit's binned models the schematic shows 42.8 degrees of phase margin with a gain margin of -8.7 dB at ff_m40 with res and cap high, and the time-domain benches are never run there.
     - major
     - ``loop``, ``step`` and ``startup`` are run under the binned models at the passive crossings and at each row's worst corner, and the block must neither ring nor oscillate.
     - the binned-model report
     - pending
   * - T5
     - The current-density rule as first written allowed one finger's current on every contact strip, which every shared strip exceeds. The check then counted a dummy's gate as a current-carrying edge, so a strip between a row's last finger and its dummy was allowed two fingers' current.
     - minor
     - A strip may carry one finger's current for each edge of a finger's gate that it borders. A dummy's edge allows only that dummy's own leakage (up to 0.12 nA at 125 C in the pair), because the dummies are off but not free of current.
     - current-density cases of a shared strip at two fingers' current, which passes, and of a strip between a finger and a dummy at two fingers' current, which fails
     - done
