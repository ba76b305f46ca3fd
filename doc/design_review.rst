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
     - the sizing module's report (``make sizing``), which prints p2, p3 and 1/(RZ C1) at every corner; the ``loop`` bench's phase margin at every corner and level: 64.7 degrees at worst on the plain schematic and 60.8 degrees on the parasitic-aware one, both at ss_125 with res and cap low, and 58.5 degrees after extraction at ff_m40 with res and cap high and 1.1 V
     - done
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
     - the offset-form test on the skewed cases, which sides with (gm3/gm1)^2; the offset_sigma row over 40 samples on the schematic at every corner (2.07 mV at worst at the first sizing); ``make mc RUNS=200``, which gave 1.64 mV at worst after the resize; 1.57 mV at worst (ff_125) over the extraction's own 40 samples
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
     - the time per check group of each whole ``signoff run``. In the clean-clone run of commit ee86243, with the op-amp judged after RC extraction, the whole of ``.ci/run`` took 45 min 7 s on 2 cores, with spec 1530 s and faults 682 s the largest parts (T3).
     - done
   * - L1
     - The 15 corners never move RZ or CC, and ff at -40 C with res and cap high drops the phase margin to 28.6 degrees.
     - critical
     - The sizing module and the ``loop`` bench are run at the passive extremes at ff_m40, ss_125 and sf_125, and the six crossings stay corners of the sign-off.
     - the six passive crossings, kept as corners of the sign-off configuration, where every row is judged. At the first sizing the phase margin fell to 51.4 degrees with res and cap low, and RZ, CC, the load and the bias mirror were resized until it held 58.1 degrees. The committed sweep of the kit's res_high_po_0p35 from L = 0.5 um to 40 um (``make sweeps``) fits 963 Ohm of head per segment against 995 Ohm per um of body at 27 C. The head moves by -0.7% at -40 C and +1.6% at 125 C, a quarter of the body's rate, so the head does not move RZ with temperature as the failing case assumed. The resize for margin set RZ to 1.0 kOhm, two segments of 2.0 kOhm in parallel, which were only 52% body. Under the kit's binned library the head is far from steady (about 1.6 times higher at -40 C with res high), so RZ is now six segments of 4 um, four fifths body (see "Under the binned models and at the crossings").
     - done on the schematic
   * - L2
     - At cold corners the follower leaves its working range at 0.7 V and 1.1 V, while gain and bandwidth were judged at 0.9 V only.
     - critical
     - ``loop`` and ``dc`` are judged at 0.7 V, 0.9 V and 1.1 V, and ``step`` prints its static error at both ends.
     - the ``loop`` and ``dc`` rows at the three levels, on the first sizing's schematic (gain 68.0 dB at sf_m40 and 1.1 V, GBW 43.6 MHz at fs_m40 and 0.7 V) and after extraction (67.1 dB and 44.4 MHz at the same places), and the step bench's static error at both ends; the ``swing`` bench is not built
     - partly done
   * - L3
     - Halving the tail raised the worst settling only from 39.4 ns to 43.9 ns against 60 ns.
     - major
     - The sizing module predicts each fault's rows at every corner. A fault that the design does not catch stays an entry and a listed miss.
     - the sizing module's fault prediction (42.0 ns with the tail halved at the present sizes, against 60 ns); the ``tail_half_settling`` entry, which is uncaught and listed: with the tail halved the extracted op-amp settles in 54.2 ns at worst (ss_125 with res and cap high)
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

Binding rows on the schematic and after extraction
--------------------------------------------------

The third review's cases T1 and T2 led to a resize before the op-amp is laid out. The pair went from 40/0.5 to 80/0.5 per side, for the offset and for the tail's headroom at 0.7 V. The bias mirror went from L = 2 um to 1.25 um at the same W/L, because its gates loaded the bias node so heavily that MB's 20 uA took about 25 ns to restore it after a step, which left a slow tail on the settling and a doublet near 21 MHz in the loop. M12 went from 300 uA to 400 uA with M11 widened to the same current density, CC from 12 to 15 units (1.41 pF), and RZ from 1.15 kOhm to 1.0 kOhm, which the cold crossing with res and cap high (ff_m40) needed once gm1 grew. The load mirror's M3 and M4 now swap outer and inner places between its two rows. The table gives each binding row's worst over the 21 corners and three input levels, with the design aims on the parasitic-aware schematic that leave room for the layout. The old sizes are those of commit f584eaa (its CI run, whose netlists carried no junction areas), and the new ones those of commit fa3f1a6 (``make sim-aware``, and ``make mc RUNS=200 SCHEMATIC=build/aware/opamp.spice`` for the offset). The RC extraction column is the op-amp of commit ee86243 in the sign-off run of ``.ci/run`` on a clean clone, with its own 40 fixed-seed offset samples, and the last column the op-amp with the six-segment RZ of "Under the binned models and at the crossings", in ``signoff run --only spec`` on the design of commit 9cba147 and ``make mc RUNS=200`` on its extraction.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Old sizes, schematic
     - New sizes, schematic
     - New sizes, parasitic-aware
     - Aim
     - RC extraction
     - RC extraction, RZ of six segments
   * - dc_gain
     - at least 66 dB
     - 68.0 dB (sf_m40, 1.1 V)
     - 67.6 dB (sf_m40, 1.1 V)
     - 67.6 dB (sf_m40, 1.1 V)
     - 67 dB
     - 67.1 dB (sf_m40, 1.1 V)
     - 67.1 dB (sf_m40, 1.1 V)
   * - gbw
     - at least 40 MHz
     - 43.6 MHz (fs_m40, 0.7 V)
     - 51.3 MHz (fs_m40, 0.7 V)
     - 46.2 MHz (fs_m40, 0.7 V)
     - 42 MHz
     - 44.4 MHz (fs_m40, 0.7 V)
     - 43.1 MHz (fs_m40, 0.7 V)
   * - phase_margin
     - at least 55 degrees
     - 58.1 (ss_125, res and cap low)
     - 64.7 (ss_125, res and cap low)
     - 60.8 (ss_125, res and cap low)
     - 58 degrees
     - 58.5 (ff_m40, res and cap high, 1.1 V)
     - 59.7 (ss_125, res and cap low)
   * - settling
     - at most 60 ns
     - 51.1 ns (fs_m40)
     - 36.9 ns (ss_125, res and cap high)
     - 43.2 ns (ss_125, res and cap high)
     - 55 ns
     - 44.0 ns (ss_125, res and cap high)
     - 43.5 ns (ss_125, res and cap high)
   * - supply_current
     - at most 600 uA
     - 427 uA (sf_125)
     - 531 uA (sf_125)
     - 531 uA (sf_125)
     - 550 uA
     - 532 uA (sf_125, 1.1 V)
     - 532 uA (sf_125, res and cap low)
   * - offset_sigma
     - at most 2.5 mV
     - 2.07 mV (fs_125, 40 samples)
     - 1.51 mV (ff_125, 40 samples, in ``make check``'s sign-off run)
     - 1.47 mV at 0.9 V, 1.64 mV at 0.7 V and 1.46 mV at 1.1 V (200 samples, worst of tt_27, ss_m40 and fs_125)
     - 1.8 mV
     - 1.57 mV (ff_125, 40 samples)
     - 1.72 mV (ff_125, 40 samples); 1.54 mV at 0.9 V and 1.72 mV at 0.7 V (200 samples, worst of tt_27, ss_m40 and fs_125)

On the plain schematic of the old sizes with junction areas, the phase margin was 56.4 degrees at ss_125 with res and cap low and the GBW 43.4 MHz at fs_m40 and 0.7 V. The sizing module's offset sigma, with the mirror's share as (gm3/gm1)^2, lies within 3% above each of the nine 200-sample figures (1.55, 1.48 and 1.47 mV from the sizing module against 1.52, 1.44 and 1.43 mV at tt_27, from 0.7 V to 1.1 V), while the board's (gm1/gm3)^2 gives 3.9 mV at tt_27 and 0.9 V.

After extraction the phase margin at ss_125 with res and cap low is 62.5 degrees, above the parasitic-aware schematic's 60.8 degrees, while at ff_m40 with res and cap high and 1.1 V it fell from 66.8 degrees there to 58.5 degrees, the worst of the extraction. The parasitic-aware schematic carried no wire resistance. The same extraction with capacitance only (a copy of the configuration with ``parasitics = "c"``, run by ``signoff sim`` at that corner) gives 67.4 degrees there, so the loss is the wiring's resistance. The ``loop`` bench was run again at that corner on copies of the RC extraction, each with the resistors of one net shorted: that gave back 4.0 degrees on N2, 3.4 degrees on NZ, 1.8 degrees on OUT and 0.5 degrees on INP and INN together, moved TAIL, N1, IBIAS and VSS by 0.12 degrees or less, and lost 1.3 degrees on VDD. NZ's wiring lies in series with RZ, and the res-high crossings are where RZ already weighs most on the phase margin (L1). The extracted resistors from NZ's label to the ends of the two RZ segments are 38 Ohm and 93 Ohm, so the two segments are not wired alike. The rows are met as they stand, 3.5 degrees above the limit; widening N2's and NZ's wiring and wiring both segments alike is the layout's next step, checked again at ss_125 with res and cap low. The six-segment RZ of the next section took ff_m40 with res and cap high to 73.7 degrees with the wiring as drawn, and the wiring was not widened.

Under the binned models and at the crossings
--------------------------------------------

The binned ngspice library of the kit, which xschem loads by default, was run on the extracted op-amp by ``make binned``: each ``loop`` and ``step`` deck that ``signoff sim`` writes is run again by ngspice as written and with the binned library's process and res and cap files in place of the continuous models, and the rerun under the continuous models must print exactly what ``signoff`` printed. Before the change below, at commit 933213b, the binned library gave 30.5 degrees of phase margin at ff_m40 with res and cap high and 1.1 V, against 58.2 degrees with the continuous models, with the loop's crossover at 238 MHz instead of 184 MHz. The sizing module found the cause. At ff_m40 with res and cap high it reads RZ at 1.55 kOhm under the binned library and 1.15 kOhm under the continuous one, with every transconductance within 4%. One res_high_po_0p35 segment of 1.04 um reads 2.98 kOhm against 2.22 kOhm there, because the binned model's head is about 1.6 times higher at -40 C, so the zero fell to about 70 MHz, below the crossover, and lifted the loop gain up to p2 and p3.

With a fixed resistor in place of RZ on copies of the extraction, run at ff_m40 with res and cap high, at ss_125 and sf_125 with res and cap low and at fs_m40, the phase margin held at 58.4 degrees or more under both model sets for RZ from 0.7 to 1.1 kOhm (60.6 degrees or more from 0.8 to 1.0 kOhm), and fell steeply above that at -40 C (47.5 to 50.3 degrees at 1.25 kOhm) and below it at 125 C (51.8 to 53.5 degrees at 0.4 kOhm). A segment of 4 um is four fifths body, and its resistance spans 4.13 to 5.91 kOhm with the continuous models and 4.24 to 6.22 kOhm with the binned ones over the process, passive and temperature extremes, so six of them in parallel stay inside that window under both. ``rnull`` is now six segments of 0.35 x 4 um in parallel, 0.82 kOhm at tt_27, which also meets the 80% body share that the listed miss ``rnull_body_share`` stood for. Five segments of 4 um gave 47.8 degrees at ff_m40 with res and cap high under the binned library.

The report of ``make binned`` is ``doc/binned.md``. After the change the worst phase margin after extraction is 59.7 degrees with the continuous models (ss_125 with res and cap low) and 59.6 degrees with the binned ones (sf_125 with res and cap low), at ff_m40 with res and cap high 73.7 and 66.0 degrees, and no step overshoots by more than 4.7% under either. The GBW at fs_m40 and 0.7 V fell from 44.4 MHz to 43.1 MHz (41.3 MHz binned), because the lower RZ lifts the loop gain less below the crossover. The report now also runs the ``startup`` bench that T4 asks for, and every start-up settles under both model sets.

``make crossings`` ran ``loop``, ``step`` and ``dc`` without mismatch at the ten crossings of ``signoff/crossings.toml`` (res and cap both high and both low at ss, ff, sf and fs at -40 C and 125 C, less the six crossings that the sign-off already runs), and its report is ``doc/crossings.md``. Every row holds there except the GBW at fs_m40 with res and cap high, 39.07 MHz at 0.7 V. At 0.7 V the slow nfet pair at -40 C leaves the tail M0 out of saturation: on the schematic at fs_m40 it carries 37 uA of its 100 uA at 0.7 V and 90 uA at 0.9 V, so the GBW there is a third of that at 0.9 V, and high cap raises CC by its share. Cutting CC to 14 units on a copy of the extraction gave 41.4 MHz there, but 56.9 degrees at ss_125 with res and cap low (56.7 degrees binned at sf_125), so CC stays at 15 units and the crossing stands as the listed miss ``gbw_fs_m40_rc_high``. Widening the tail's headroom at 0.7 V is a change to the input stage. The extracted cdac6 alone reads 1.944 pF with cap high and 1.396 pF with cap low, the same at -40 C and 125 C and at every process, so it stays below the 2 pF load at every corner with res and cap high or low.

``make mc RUNS=200`` on the extraction of the design of commit 9cba147 gives an offset sigma of 1.51, 1.52 and 1.54 mV at 0.9 V (tt_27, ss_m40 and fs_125), 1.60, 1.72 and 1.62 mV at 0.7 V and 1.50, 1.51 and 1.53 mV at 1.1 V, so 1.72 mV at worst (ss_m40, 0.7 V) against the 1.8 mV aimed at. The sign-off's own 40 samples of the same extraction read 1.72 mV at 0.9 V (ff_125), 1.96 mV at 0.7 V (fs_m40) and 1.70 mV at 1.1 V (ff_125), a fresh draw since the extraction's device list changed with ``rnull``.

``make sizing-extracted`` runs the sizing module at tt_27 and 0.9 V with the wiring of the op-amp's own extraction lumped between its nets (69.7 fF on N1, 109.7 fF on N2, 93.8 fF on NZ and 292.4 fF on OUT, each the sum to every other net), and fits the extracted loop's response as the sizing tests fit the schematic's. The sizing module gives a crossover of 101.5 MHz and 74.3 degrees of phase margin, against 99.5 MHz and 70.1 degrees from the fit of the extracted loop, whose own bench reads 70.05 degrees at that level. With RZ in place the extracted loop's second pole is the pole pair, 239 MHz in the fit against 203 MHz from the sizing module's p2 (167 MHz) and 1/(RZ C1). The module carries the wiring's capacitance but not its resistance (see above), and it reads the pair low as on the schematic (the listed miss ``rz_pole``).

The stretch benches
-------------------

The ``noise``, ``psrr``, ``swing`` and ``startup`` benches run in the sign-off at every corner on the extracted op-amp, beside ``loop``, ``step`` and ``dc``. Each was first proven on a reference amplifier of known answer (``tests/test_benches.py``): a resistor's noise at the input, set supply and common-mode gains in both orders, a soft-clipping amplifier, and a single-pole output that starts from zero, with an output that never moves and an amplifier that never clips as cases that must fail. On the schematic at tt_27 the noise bench reads 13.79 nV/rtHz against 13.87 nV/rtHz from the sizing module's thermal floor with the follower's flicker share at 1 MHz, and the PSRR agrees within 1 dB with a 1 mV tone on the supply (``tests/test_sizing.py``).

In the kit's compatibility mode, which the sign-off sets, every point of a DC sweep fell back on gmin stepping, and the first swing bench took over 100 s a corner on the extraction. The swing is therefore swept by slow transients. The output sweep opens the loop about the follower's own operating point (a 1 GH inductor closes it at DC and a 1 kF capacitor couples the drive to INN) and moves INN from -1 mV to +1 mV over 8 ms, slow beside the open loop's dominant pole of some 10 us; the follower's input goes from 0 V to 1.8 V over the same 8 ms. On the schematic at tt_27 a sweep four times slower moved no output edge by 2 mV and no input edge by 0.1 mV, and a test holds that. The DC sweep of the old bench, an inverting amplifier of gain one with 100 kOhm resistors, had given 0.247 V and 1.536 V there against 0.254 V and 1.526 V from the transient, a difference that the resistors' load on the output can account for. Start-up steps at up to 10 ns over 3 us, which put both start times within 1 ns of a run at 2 ns over 4 us on the extraction at tt_27. On the extraction at tt_27 one run took 17 s for ``swing``, 14 s for ``startup`` and about 4 s each for ``noise`` and ``psrr``.

The figures below are the worst over the 21 corners in ``signoff run signoff/opamp.toml --only spec`` with these benches, on the op-amp of commit 9cba147. Where a row has no limit the worst is the figure least in the block's favour.

.. list-table::
   :header-rows: 1

   * - Row
     - Stretch limit
     - Worst
     - Corner
   * - noise_1mhz
     - at most 20 nV/rtHz
     - 16.16 nV/rtHz
     - fs_125
   * - psrr_1mhz
     - none
     - 36.8 dB
     - ss_125_rc_high
   * - cmrr_1mhz
     - none
     - 65.0 dB
     - fs_m40
   * - out_min, out_max
     - none
     - 0.308 V, 1.489 V
     - ss_125_rc_low, ss_125_rc_high
   * - cm_min, cm_max
     - none
     - 0.675 V, 1.194 V
     - fs_m40, sf_m40
   * - startup, startup_late
     - none
     - 1004.9 ns, 1496.7 ns
     - ss_125_rc_high
   * - systematic_offset_low (own)
     - within 0.3 mV
     - -0.898 mV, missed at 18 of 21 corners
     - fs_m40
   * - systematic_offset_high (own)
     - within 0.3 mV
     - -0.280 mV
     - sf_m40

Both start-up orders reach the operating point at every corner: the own binding row ``startup_reached`` reads 0.155 mV at worst (sf_m40) against 1 mV, which is the systematic offset at 0.9 V. With IBIAS late the output is within 1 mV of its final value 0.37 to 0.50 us after IBIAS starts to rise, before it reaches 20 uA. The systematic offset at 0.7 V misses at 18 corners and stands in the pending list as ``systematic_offset_low``. It grows as the input level falls at every corner, which fits the tail's current falling with its drain voltage while M12 fixes the second stage's current. The input swing's lower edge at fs_m40, 0.675 V, lies 25 mV below the loop bench's lowest level, the same headroom that costs the GBW at the fs_m40 crossing. Neither is mended in this release. ``make binned`` also runs ``startup`` under the binned library (T4).

The Verilog-A model
-------------------

The first model took its gain and both poles at each of the loop bench's three input levels and drove OUT from a 1 Ohm source, with the 2 pF load inside its fit. Its loop and settling matched the extraction, but a follower deck of its own, 0.7 V to 1.1 V into 2 pF, overshot by 49 to 109 mV where the extraction overshoots by 1 to 4 mV, and loads of 0.5, 2 and 10 pF gave the same settling. The model now has the design's two stages: the first stage's transconductance and node, the Miller capacitance in series with the nulling resistance, and a second stage of its own transconductance, output resistance and current limits that drives the user's load, so the second pole and the zero move with the load. The extraction's slow settling tail comes from the bias line, which each step of OUT kicks and which recovers in about 8 ns, and the model carries it as a decaying input offset. At each level the gain, GBW and phase margin are solved for, and the current limits, the bias kick, its decay, RZ and C1 are fitted by simulation to the step with the cdac6 load and to the step into a plain 1 pF and 3 pF.

The overshoot that ``make check-model`` now compares needed a finer step bench. At steps of up to 0.75 ns the extraction's rising overshoot at tt_27 read 3.99 mV, against 2.41 mV at 0.1 ns and 0.05 ns, while the settling moved by 0.03 ns. At 0.2 ns every overshoot at tt_27, ss_125_rc_high and ff_m40_rc_high lies within 0.04 mV of the 0.1 ns run, so both step benches now take steps of up to 0.2 ns. The comparison holds at every compared corner and load, with overshoot within 0.5 mV and settling within 6.4% (README, "Model", for the cards of commit d848197). Outside the fitted loads the model holds at 0.5 pF, and at 10 pF it settles in 94.6 ns against 59.0 ns, so it serves loads from 0.5 pF to 3 pF.

Layout of the op-amp
--------------------

The op-amp is laid out from its five cells as ``cells/opamp.py`` places them (see the README, "Op-amp"). Its area is 10,840 um2 against the 20,000 um2 stretch row. ``signoff`` found DRC on the kit's full deck, LVS with sizes, extraction and LEF clean in the sign-off run of ``.ci/run`` on a clean clone of commit ee86243, and the own centroid, dummies, ring and current-density checks pass on the op-amp's GDS as on each cell.

The pair's buses now run M1's nets on its left and M2's on its right, with the order of the met2 risers reversed from one row to the next, and each drain and gate leaves by a met2 exit at the cell's edge, mirrored about the centre line. Before the change D2 ran beside G1 and saw 19.0 fF of wiring against 18.1 fF on D1, with 2.49 fF to the other gate against 1.10 fF. In ``signoff extract`` of the pair of commit ee86243, D1 carries 32.77 fF and D2 32.76 fF of wiring (now counted with the strips to the exits), and D1 to G2 and D2 to G1 are both 0.445 fF.

In the extracted op-amp N1 carries 69.7 fF and N2 109.0 fF. The difference lies in the load mirror, where N2 also reaches M11's gates (34.7 fF on N1 against 72.1 fF on N2 in the cell's own extraction); the pair brings 32.8 fF to each. Beyond the two cells, N1's top-level wiring is 2.27 fF. Worked out from the routing record with Magic's capacitance figures for the kit, N1's met3 track (18.125 um by 0.33 um: 12.37 aF/um2 of area and 40.99 aF/um of edge) and its two met2 drops (5.0 um in all, 0.26 um wide: 17.5 aF/um2 and 37.76 aF/um) give 2.03 fF to the substrate, 11% below the extraction, which also counts the coupling to the neighbouring wires. N2's top-level wiring is 4.2 fF, of which 0.9 fF is the nulling resistor's own RA side: its track and drops are N1's mirror image, and its met2 drop on to the resistor is the rest.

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
     - the ``loop`` bench on the parasitic-aware schematic at every corner and level (``make sim-aware``); the junction areas against the drawn strips and the extracted pair (``test_every_finger_takes_its_share_of_the_drawn_strips``, ``test_drain_junction_against_the_extracted_pair``); the ``loop`` row on the RC-extracted op-amp at every corner and level, 58.5 degrees at worst (ff_m40 with res and cap high, 1.1 V), where the wiring's resistance costs about 9 degrees (see "Binding rows on the schematic and after extraction")
     - done
   * - T2
     - The extraction renumbers the devices, so its 40 fixed-seed offset samples are a fresh draw, which a true sigma of 2.07 mV fails about one time in eight.
     - critical
     - The offset sigma is aimed at 1.8 mV or less over 200 samples at tt_27, ss_m40 and fs_125 and at each input level, with the pair and mirrors netlisted finger by finger. The pair was widened to 80/0.5 per side, and the project's own rows hold the offset at 0.7 V and 1.1 V to the same limit over the same 40 samples.
     - ``make mc RUNS=200`` at the three corners on the parasitic-aware schematic: 1.64 mV at worst (ss_m40, 0.7 V); the extraction's own 40-sample draw in the sign-off run: 1.57 mV at 0.9 V (ff_125), 1.77 mV at 0.7 V (fs_m40) and 1.56 mV at 1.1 V (ff_125)
     - done
   * - T3
     - The RC-extracted transient benches and the faults' re-runs and re-extractions are not timed, so CI may run past 60 minutes.
     - major
     - Each bench was timed on one core at tt_27 on the extraction of commit ee86243, as ngspice's own time within ``signoff sim``: ``loop`` 19.0 s for its three levels, ``step`` 8.0 s and ``dc`` 3.5 s a run, and ``make pex``, which rebuilds and re-extracts, 10.3 s. The budget is 21 x 19.0 + 21 x 8.0 + 621 x 3.5 = 2741 s for the spec group and 2 x (21 x 19.0 + 10.3) + (21 x 8.0 + 10.3) = 997 s for the three faults that re-extract, 1870 s for the two on 2 cores against 2212 s measured. To get there, the step's largest time step went from 0.1 ns to 0.5 ns, which placed the settling within 0.06 ns of the 0.1 ns form at ss_125 with res and cap high and at fs_m40 in a third of the time; ``dc`` sweeps its three levels in one run; ngspice solves with KLU; and the benches simulate Magic's extraction less the 188 of its 408 transistors whose every terminal lies on one supply (``make pex``), which gave the same phase margin within 0.002 degrees and the same settling within 0.005 ns as Magic's whole netlist at ff_m40 and ss_125 with res and cap high. No corner or sample was dropped.
     - the clean-clone run of ``.ci/run`` of commit ee86243 on 2 cores of the developer's machine: 45 min 7 s in all, of which the venv 21 s, pytest 234 s, the operating points of ``make check-current`` 184 s, ``make check-load`` about 40 s and ``signoff run`` 2212 s (spec 1530 s, faults 682 s, DRC, LVS, extraction, LEF and ``rebuilt`` 31 s together)
     - done
   * - T4
     - Under the kit's binned models the schematic shows 42.8 degrees of phase margin with a gain margin of -8.7 dB at ff_m40 with res and cap high, and the time-domain benches are never run there.
     - major
     - ``loop`` and ``step`` run on the extracted op-amp under both model sets at the six passive crossings and at the worst corners of gain and GBW (``make binned``). The binned library's res_high_po head put RZ at 1.55 kOhm at ff_m40 with res and cap high and the phase margin at 30.5 degrees. ``rnull`` is now six segments of 4 um (0.82 kOhm at tt_27), which holds RZ inside the zero's window under both model sets (see "Under the binned models and at the crossings").
     - the report ``doc/binned.md``: 59.6 degrees at worst under the binned library and 59.7 under the continuous one, no step overshooting by more than 4.7%, and every start-up settled under both model sets, by 1004.9 ns with IBIAS and VDD together and by 1500.2 ns with IBIAS late (ss_125_rc_high, binned), each output within 0.155 mV of 0.9 V at the end
     - done
   * - T5
     - The current-density rule as first written allowed one finger's current on every contact strip, which every shared strip exceeds. The check then counted a dummy's gate as a current-carrying edge, so a strip between a row's last finger and its dummy was allowed two fingers' current.
     - minor
     - A strip may carry one finger's current for each edge of a finger's gate that it borders. A dummy's edge allows only that dummy's own leakage (up to 0.12 nA at 125 C in the pair), because the dummies are off but not free of current.
     - current-density cases of a shared strip at two fingers' current, which passes, and of a strip between a finger and a dummy at two fingers' current, which fails
     - done

SAR round
---------

The review of the second release's plan read the requirements of the SAR ADC, its plan and the locked limits of its blocks, and tested its cases against hand calculations and schematic-level proxies. S2 concerns the op-amp and is mended here. The other cases wait for the blocks that carry their fixes, and each stands in the sign-off pending list under its block's key.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 22 6

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - Top-plate sampling puts a pedestal and a gain error on every code. A 16/0.15 nfet switch turned off onto 1.9 pF lowers TOP by 6.6 to 9.0 mV (4 to 6 LSB), and with about 3.3% of parasitic capacitance on TOP an input 96 LSB from mid-scale reads 3.2 LSB off.
     - critical
     - Bottom-plate sampling. TOP is held at VCM while the input is sampled and is released first, so its charge injection is an offset that does not depend on the signal, and the parasitic scales the input and every DAC step alike. The ``convert`` bench removes the offset and gain fitted to its nine levels before it judges the code error.
     - the ``convert`` bench's code error, offset and gain at five corners, and a fit case of known offset and gain (rows ``sar_adc:spec:*``)
     - pending
   * - S2
     - The op-amp's whole CI run took 49 minutes on 2 cores, and running the stretch benches at six corners instead of 21 would leave it 8 to 13 minutes above its 25-minute share.
     - critical
     - ``make pex`` reduces the extracted resistor network with every capacitance kept, the ``step`` and ``loop`` benches take fewer points, and the dc and loop operating points go straight to gmin stepping (see "The reduced extraction and CI time"). No corner or mismatch sample was dropped.
     - the full against the reduced netlist at tt_27, ss_125_rc_low and fs_m40, and the clean-clone run of ``.ci/run`` on 2 cores in the section below
     - done
   * - S3
     - A transistor-level conversion bench on the extracted op-amp took 123 s of CPU for 2 us at tt_27, and a gate-level logic adds thousands of transistors, while the logic through ``d_cosim`` draws no current.
     - major
     - The logic runs as RTL through ``d_cosim``, and the bench adds the logic's current from the power figure of the SAR logic's own sign-off run.
     - the ADC's measured CI time, and a gate-level simulation of one conversion outside CI (rows ``sar_adc:spec:*`` and ``sar_logic:*``)
     - pending
   * - S4
     - Every ntap ring is tied to VDD, so a pfet that carries the boosted node (up to 2.9 V) forward-biases its junctions, and the boosted gate sags from 2.70 V to 2.29 V within 80 ns at ff_125.
     - major
     - A primitive's ring may name its net, so such pfets sit in a well on the boosted node, and the ``stress`` check holds every source and drain junction to at most 0.3 V of forward bias.
     - the switch's ``ron`` and ``forward`` rows at every corner, and a test of the named ring (rows ``bootstrap:spec:*``, ``vibrant-tiles:primitive:named_ring`` and ``vibrant-tiles:check:stress``)
     - pending
   * - S5
     - A StrongARM with an 8/0.5 nfet pair decides 0.4 mV in 0.36 ns at 0.9 V common mode but in 3.45 ns at 0.7 V at fs_m40.
     - major
     - The small-input delay is judged about 0.9 V, where the two inputs of this ADC come close, and the 0.7 V and 1.1 V cases at 200 mV. On the extracted comparator (see "The comparator") the worst delays are 2.062 ns at 0.4 mV about 0.9 V, 1.898 ns at 200 mV with INP at 0.7 V and 1.591 ns with INP at 1.1 V, each at ss_m40.
     - the ``decide`` bench in all three cases at every corner (row ``comparator:spec:delay``)
     - done

The reduced extraction and CI time
----------------------------------

Magic's RC netlist of the op-amp holds 18,194 resistors on 1,858 nodes, most of them short pieces of wire in series or in dense meshes, and every bench parses and solves all of them. ``make pex`` now drops, net by net, the resistors that stand beside much stronger paths, as long as the dropped conductance of a net stays within 10% of what remains for every pattern of node voltages (the largest eigenvalue of the dropped part against the kept part), and it always keeps the net's spanning tree of greatest conductance. It then eliminates exactly the nodes that carry no capacitance, terminal or port. The op-amp keeps 5,057 resistors on 1,465 nodes, and all 140 capacitors stay where Magic put them. A ratio of 1% kept 8,114 resistors.

Each figure below was run by ``signoff sim`` on both netlists of the same extraction at tt_27, ss_125_rc_low and fs_m40 (``loop`` at its three levels, ``step``, and ``dc`` with eight mismatch samples at tt_27), with the benches of commit 58daab5 for the 10% ratio and of commit 7b307e3 for 1%. The limits of the comparison are those of the plan.

.. list-table::
   :header-rows: 1

   * - Figure
     - Allowed difference
     - Largest difference, 10%
     - Largest difference, 1%
     - Full netlist
   * - phase margin
     - 0.2 deg
     - 0.0012 deg
     - 0.0004 deg
     - 59.746 deg (ss_125_rc_low, 1.1 V)
   * - GBW
     - 0.5%
     - 0.031%
     - 0.003%
     - 43.117 MHz (fs_m40, 0.7 V)
   * - settling
     - 0.5 ns
     - 0.0068 ns
     - 0.0013 ns
     - 39.833 ns (fs_m40)
   * - systematic offset
     -
     - 1.9 uV
     - 0.19 uV
     -
   * - supply current
     -
     - 0.0015%
     -
     -
   * - offset sigma, 8 samples at tt_27
     -
     - 0.006%
     -
     -

The ``step`` bench now holds each plateau for 140 ns with edges at 10 ns and 150 ns. A largest time step of 0.75 ns, 422 points against 4,143, put its settling within 0.04 ns of the fine form at tt_27, fs_m40 and ss_125_rc_high, and the CI run below used it. The bench has since gone to 0.2 ns for its overshoot (see "The Verilog-A model"), which roughly doubles a step run. The ``loop`` bench takes 25 points a decade, within 0.1% of GBW and 0.06 degrees of the run at 100 points a decade at tt_27, fs_m40 and ss_125_rc_low. On the extraction ngspice's first Newton solve of the operating point failed at every point of the dc sweep, which then fell back on gmin stepping, so ``dc`` and ``loop`` now skip that solve (``.option noopiter``). That halved the dc run's iterations and moved no figure by more than 0.04 uV or 0.0001 MHz.

The table gives each bench's runs in the spec group and the mean time of one run in the clean-clone CI run below (commit c784ec2, two runs at a time on 2 cores), beside one run at tt_27 on the full netlist with the benches of commit 7b307e3, measured on 2 cores of the same machine under other load.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Reduced, CI run
     - Full netlist, old benches
   * - ``loop`` (three levels)
     - 21
     - 5.1 s
     - about 36 s
   * - ``step``
     - 21
     - 2.8 s
     - about 19 s
   * - ``dc`` (three levels)
     - 21
     - 1.3 s
     - about 4.2 s
   * - ``dc``, mismatch sample
     - 600
     - 1.5 s
     - not timed
   * - ``noise``
     - 6
     - 2.0 s
     - not timed
   * - ``psrr``
     - 6
     - 1.6 s
     - not timed
   * - ``swing``
     - 6
     - 5.7 s
     - about 24 s
   * - ``startup``
     - 21
     - 4.5 s
     - about 22 s

The 600 mismatch samples set the floor: 879 s of the spec group's 1,221 s of run time, so 7.3 of its 10.7 minutes. Almost all of a sample is set-up that the wiring does not touch. On one core the sample's deck took 1.61 s to load and stop before its sweep and 1.68 s in all, and a deck of the kit's models with 220 nfets of its own and no wiring took 1.17 s, so the kit's transistor subcircuits, about 5 ms each, are most of the cost.

The project's own steps had loaded the kit's library with a ``.lib`` card, and ngspice reads all 19 sections of that file for one, 3.5 s a run. The operating points, the capacitance and resistance decks, the sizing module and the tests now load the cards of the one section. ``make check-current`` wrote the same operating points byte for byte in 41 s against 227 s on 2 cores (commit 663cb28 against its parent), and a deck of one transistor at ss and 125 C prints the same drain current to every digit under both forms (``test_cards_give_the_same_operating_point_as_the_kit_lib_card``).

The whole ``.ci/run`` of commit c784ec2 on a clean clone, with an empty HOME and pinned to 2 cores of the developer's machine, passed in 17 min 34 s, against 49 min 19 s in the run that opened this round. The sign-off ended SIGNOFF OPEN, with only the listed ``tail_half_settling`` fault open.

.. list-table::
   :header-rows: 1

   * - Part
     - Time
     - Share
   * - venv and cells
     - 20 s
     -
   * - pytest
     - 119 s
     -
   * - own checks (``check-cells``, ``check-current``, ``check-load``)
     - 46 s
     -
   * - pytest and the own checks
     - 2 min 45 s
     - 6 min
   * - views, extraction and ``make pex``
     - 7 s
     -
   * - ``signoff run``: lock, rebuilt, LEF, DRC, extraction, LVS
     - 9 s
     -
   * - ``signoff run``: spec
     - 639 s
     -
   * - ``signoff run``: faults
     - 213 s
     -
   * - op-amp sign-off with its faults
     - 14 min 12 s
     - 25 min
   * - ``check-model``, ``example`` and ``doc``
     - 9 s
     -

The comparator
--------------

The comparator is a StrongARM latch of seven cells, each in its own ring (README, "Comparator"). The schematic's first cut had a NAND set-reset latch on the latch nodes, whose inputs loaded LP and LN unequally with the state that it held, and 0.4 mV decisions then followed the last decision rather than the input. Inverters now buffer LP and LN into a NOR latch. The nfet latch went from 2/0.15 to 4/0.3 a side after the first extracted run gave an offset sigma of 3.66 mV at ss_125: on the schematic the change took the 40-sample sigma from 2.68 mV to 1.25 mV at tt_27 and from 2.97 mV to 1.32 mV at ss_125, and the extracted delay at ss_m40 moved by 2 ps.

Each hand figure of ``doc/comparator_sizing.txt`` (``make comparator-sizing``) and the noise bench's was compared once with ngspice on the schematic at tt_27.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - ngspice
     - Ratio
   * - offset sigma, pair and latch referred through gm1 V_thn / I_D
     - 2.21 mV
     - 1.27 mV, 40 samples
     - 1.73, a listed miss
   * - regeneration time constant C / (gm3 + gm5)
     - 38 ps
     - 42.2 ps
     - 0.90
   * - energy of one decision, four cases
     - 619 to 632 fJ
     - 540 to 656 fJ
     - 0.96 to 1.15
   * - input-referred noise, integration phase
     - 309 uV
     - 321 uV with a spread of 51 uV, 92 decisions
     - 0.96

The offset form counts the pfet latch's spread through the same gain as the nfet latch's. On the 2/0.15 latch a 20 mV shift of M5's gate in the offset bench moved the offset by less than the bisection's 0.05 mV, and one of M3's moved it by 1.51 mV, a gain of 13.2 against 9.6, so the form overstates both latches' share. It stands as the listed miss ``comparator_offset_hand``.

``make pex-comparator`` shorts the extraction's wires under 50 ohm besides the op-amp's reduction, because their sub-picosecond time constants set ngspice's time step: on the extraction with the 2/0.15 latch a ``decide`` run at tt_27 took 36 s with the wires under 1 ohm shorted, 7.8 s under 10 ohm and 3.3 s under 50 ohm. The reduced netlist keeps 834 resistors on 450 nodes and every capacitance. ``decide`` on both netlists of one extraction at tt_27, ss_m40 and fs_125 (``signoff sim``) gave every delay 15 ps to 38 ps shorter on the reduced netlist (1.8% at most), every energy within 3 fJ and every kickback within 0.14 mV, and ``offset`` without mismatch gave -1.025 mV on both at tt_27. The mismatch draws of the two netlists differ, because the reduction leaves out the idle dummies, so samples were not compared one by one.

The offset bench drives both inputs from 50 ohm. With INP floating on 2 pF and INN from 50 ohm, as in ``decide``, the kickback of a decision moves the trip point by 8 to 11 mV on the extraction (the noise bench's centre is 10.5 mV at tt_27, 11.5 mV at ss_125 and 9.7 mV at ff_m40), and the figure moved with the reset's length. With both inputs from 50 ohm the extraction's offset without mismatch is -1.03 mV at tt_27, ss_125 and ff_m40, which the twins' remaining wiring differences give (0.7 fF more from CLK to XN than to XP in the precharge cell). A reset of 4 ns in place of 2 ns moved one of 16 samples at tt_27 and ss_125 by one final bracket (0.1 mV), and one of 1.5 ns moved three by up to 0.2 mV.

The kickback's offset also means that ``decide``'s 0.4 mV cases about 0.9 V see some 10 mV of overdrive from the comparator's own trip point, and both decide the same way. Decisions within a fraction of a mV of the trip point take longer: the noise bench's slowest decision at ss_125 was valid 3.39 ns after the clock's mid-point, within its 5 ns evaluation. The delay row is judged as the limits state it, about 0.9 V.

The fault ``latch_open`` leaves the nfet latch's LP inside its cell, so M3's drain and M4's gate are cut from the pfet latch, the precharge device and the inverter on LP. LP then never falls, no case turns the outputs over, and ``decide`` prints the whole evaluation, 4.95 ns, as the delay at every corner, which fails ``spec:delay``.

The figures below are the sign-off run of commit 19d76d3 on the extraction (SIGNOFF PASS).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Typical, tt_27
   * - delay
     - at most 3 ns
     - 2.060 ns (ss_m40)
     - 1.625 ns
   * - delay at 0.4 mV about 0.9 V
     -
     - 2.060 ns (ss_m40)
     - 1.625 ns
   * - delay at 200 mV, INP at 0.7 V
     -
     - 1.911 ns (ss_m40)
     - 1.485 ns
   * - delay at 200 mV, INP at 1.1 V
     -
     - 1.589 ns (ss_m40)
     - 1.279 ns
   * - offset sigma, 40 samples
     - at most 3 mV
     - 1.480 mV (ss_125)
     - 1.405 mV
   * - noise
     - at most 450 uV
     - 256.9 uV (ss_125)
     - 242.5 uV
   * - energy (stretch)
     - at most 300 fJ
     - 1,287 fJ (fs_125), a listed miss
     - 1,082 to 1,207 fJ
   * - kickback (stretch)
     -
     - 51.2 mV (sf_125)
     - 27.0 to 45.7 mV

The noise bench's spread is 39 uV to 41 uV at its three corners, so the worst figure lies more than four spreads under the limit. The energy is a listed miss (``comparator_energy``): XP and XN are charged from VDD in every cycle, the hand figure finds about 80 fF on each on the schematic, the 40/0.5 pair's channel included, and the layout's wiring adds some 43 fF to each.

The comparator's whole ``signoff run`` took 4 min 9 s on 2 cores (``taskset -c 0,1``, commit 19d76d3), against its 4-minute share, and stands as the listed miss ``comparator_ci_time``. Two earlier runs beside other work took 4 min 28 s and 4 min 34 s, and in the clean-clone run of ``.ci/run`` below it took 4 min 31 s.

.. list-table::
   :header-rows: 1

   * - Part
     - Time
   * - lock, rebuilt, LEF, DRC, extraction, LVS
     - 21 s
   * - spec: 15 ``decide`` runs of about 3.5 s, 200 ``offset`` runs of about 1.4 s, three ``cnoise`` runs of about 31 s
     - 220 s
   * - faults: the patched comparator extracted, and 15 ``decide`` runs
     - 28 s
   * - whole run
     - 4 min 9 s

An offset run spends 1.1 s of its 1.9 s of CPU in ngspice's set-up of the kit's models for the extraction's 108 transistors, and 0.8 s in its transient of nine 6 ns cycles. The third noise run has no other run beside it. Shorting the wires, KLU, the offset's bisection in one transient that stops after each evaluation (twelve transients of 20 ns took 5.8 s a run), ``decide`` at reltol 1e-4 and 92 noise decisions in place of 116 took the run from 10 min 44 s to 4 min 9 s. Fewer pilot decisions in the noise bench left its behavioural reference with no level of both ones and zeros, and a reset shorter than 2 ns moved the offset.

The whole ``.ci/run`` of commit 83fa2da on a clean clone, with an empty HOME and pinned to 2 cores (``taskset -c 0,1``), passed in 29 min 57 s. The op-amp's sign-off ended SIGNOFF OPEN with only the listed ``tail_half_settling`` fault open, and the comparator's SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Part
     - Time
     - Share
   * - venv, cells and pytest (1,278 passed, 3 listed misses)
     - 4 min 18 s
     -
   * - own checks (``check-cells``, ``check-current``, ``check-load``)
     - 1 min 21 s
     -
   * - pytest and the own checks
     - 5 min 39 s
     - 6 min
   * - op-amp: ``make pex`` and ``signoff run`` (spec 799 s, faults 346 s)
     - 19 min 17 s
     - 25 min
   * - comparator: ``make pex-comparator`` and ``signoff run`` (spec 246 s, faults 25 s)
     - 4 min 37 s
     - 4 min
   * - ``check-model``, ``example`` and ``doc``
     - 24 s
     -
