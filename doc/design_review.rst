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
     - the sizing module's report, which prints p2, p3 and 1/(RZ C1) at every corner; the ``loop`` bench's phase margin on the schematic at every corner and level (58.1 degrees at worst, at ss_125 with res and cap low)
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
     - ``signoff`` LVS of ``pair`` (24 devices and 6 ports match); the pair netlist test; the own dummies check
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
     - the offset-form test on the skewed cases, which sides with (gm3/gm1)^2; the offset_sigma row over 40 samples on the schematic at every corner (2.07 mV at worst). ``make mc`` is not built.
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
     - the six passive crossings, kept as corners of the sign-off configuration, where every row is judged. At the first sizing the phase margin fell to 51.4 degrees with res and cap low, and RZ, CC, the load and the bias mirror were resized until it held 58.1 degrees. A sweep of the kit's res_high_po_0p35 from L = 0.5 um to 40 um found 963 Ohm of head per segment with no temperature coefficient, against 995 Ohm per um of body, so the head does not move RZ with temperature as the failing case assumed, and a segment of the 2.3 kOhm used (two in parallel for RZ of 1.15 kOhm) is only 58% body (a listed miss).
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
