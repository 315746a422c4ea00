Design review findings
======================

The plan of vestile was read in one review round before any cell was drawn, and a second set of cases came from a later reading of the plan and the specification. This page carries every finding with the test or run that must show it answered, and its state in the project. A finding is marked *shown* only where that test or run exists in the repository and passes in CI. Every finding that is still open has a row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 40 24

   * - id
     - finding
     - shown by
     - state
   * - R1
     - CI over 60 minutes on two cores
     - ``.ci/run`` prints each stage's time; one run of it pinned to two cores (``taskset -c 0,1``) is recorded in the closing note of each issue that adds to CI, the bitcell's and the sense amplifier's
     - shown for the cells built so far, and open on eight cores, ``vestile:budgets:ci_8_cores``: with the read-after-read bench, ``.ci/run`` took 51.1 minutes on eight cores at commit 1f5c630, and with the access bench's read of 0x0842 74.3 minutes at commit 933dcc6 (R21); with the access bench and ``narrow_read_pulldown``, ``.ci/run`` took 39.0 minutes on eight cores at commit f2f580c (tests 585 s, ``signoff run signoff/col16.toml -j 5`` 1727 s, of which the spec 443 s and the faults 1283 s) and 50.2 minutes pinned to two cores at commit 7f072df (R21); with the chosen input pair it took 33.9 minutes on eight cores at commit 0ee8eb7 (tests 514 s, ``signoff run signoff/col16.toml`` 1489 s, of which the spec 222 s and the faults 1267 s) and 43.4 minutes pinned to two cores at commit 8165ae2 (tests 530 s, ``signoff run signoff/col16.toml`` 2032 s, of which the spec 838 s and the faults 1193 s), most of it in the 400 offset runs of the offset row and its fault; signoff ran each of the five faults with ``-j 1``, so ``half_width_pair`` alone took as long as the faults stage; CI runs ``col16.toml`` and ``primitives.toml``, and ``sense.toml`` is left to the sizing smoke run, so the bound is measured again as cells are added
   * - R2
     - sizing run over its budget
     - the sizing issue's timed run of ``vestile size sense --pop 8 --gen 3``
     - open, ``vestile:size``
   * - R3
     - read access has nothing to measure for one data value
     - the access bench at every corner for both data values, and a deck in which a stuck Q prints a figure above 4 ns; the SR latch of ``sense_latch``, which keeps Q while the comparator resets: ``tests/test_sense_latch.py::test_sr_latch_holds_q_through_reset`` (``tests/cases/sense_hold.sp`` at the five corners)
     - shown: ``read_access`` met at the five corners in ``signoff run signoff/col16.toml``, every read of a whole word toggling Q and the read of 0x0842 toggling its lone 1s (section Read timing); a stuck Q, a lost write and a Q that toggles back each print the 8 ns window in ``tests/test_access.py``
   * - R4
     - the two sized faults cannot fail their rows
     - the ``[[fault]]`` entries of ``signoff/col16.toml`` and the ``t_sae`` calculation checked against a simulation of the weak cell
     - open for ``half_width_pair``, ``col16:faults:half_width_pair``: with VREF lowered for the coupling of the read bitlines it gives at most 26.20 mV, under the row's 30 mV (section Choice of the input pair); shown for ``narrow_read_pulldown``, which fails ``read_access`` through the weak-cell read at fs_hot, RBL 5.47 mV short of the moved VREF, and the ``t_sae`` calculation is checked against the bench's weak cell and by hand (section Read timing)
   * - R5
     - primitives short at pattern and dummy edges; wrong width convention
     - width convention: LVS of the two-finger RA and RD of ``bitcell8t`` (``w`` total, ``nf=2``) in ``signoff run signoff/col16.toml``; patterns, ratios, finger counts, dummies and rings: every example of ``signoff/primitives.toml`` clean in DRC and LVS with sizes; unequal drains: ``tests/test_check.py`` (A larger, then B larger)
     - shown
   * - R6
     - the layout check fails the clean sense amplifier
     - a ring around a pair with another device outside it passes and listed dummies pass (``tests/test_check.py``); ``deleted_ring`` and ``broken_centroid`` caught on ``sa_pair`` by ``signoff run signoff/primitives.toml``; ``vestile check sense_latch`` on the clean build, in ``make check`` and in ``tests/test_sense_latch.py::test_layout_check_proves_every_device_of_the_clean_cell``; ``sense_deleted_ring`` and ``sense_broken_centroid`` caught by the faults check of ``signoff run signoff/col16.toml``
     - shown
   * - R7
     - parallel sizing candidates share one report folder
     - a sizing test that runs two candidates at once
     - open, ``vestile:size``
   * - R8
     - sizing takes a broken run for an infeasible design
     - sizing tests with a failing tool, a garbled report, a missing report and a DRC-failing candidate
     - open, ``vestile:size``
   * - R9
     - the user's sign-off command is refused and draws other samples
     - CLI tests of ``vestile signoff col16 --corners tt,ss,ff,fs,sf --mc 40 --seed 7``
     - open, ``vestile:commands:signoff``
   * - R10
     - memory of parallel array runs
     - peak memory of the pattern bench on the extracted array
     - open, ``col16:spec:pattern_errors`` and ``vestile:budgets:ngspice_memory``; one run of the access bench on the extracted col16 peaked at 3.93 GB (section Read timing), so col16 runs with ``-j 5`` at most in ``.ci/run`` and ``make signoff``
   * - R11
     - area figure is the drawn box, not the pitch
     - ``tests/test_bitcell.py::test_bounding_box_equals_pitch``, and the drawn box of ``bitcell8t`` in signoff's ``bitcell8t.area_um2``
     - shown
   * - R12
     - the kit's skew corners are named the other way round
     - a test that the datasheet's corner descriptions come from measured device currents of each section
     - open, ``vestile:views``

Second review
-------------

These cases were found by reading the plan. Each is written here as the rule that the part must follow, and stands in ``signoff/pending`` until the part is built.

The first two were simulated on the extracted ``bitcell8t``, and both held for the plan:

* Case 1. ``signoff sim signoff/col16.toml review_rbl_droop`` reads a 1 from a cell that held 0 before it was written, so that its N1 is discharged, on a read bitline shared with fifteen cells that hold 0. In the run ``signoff sim signoff/col16.toml review_rbl_droop --corner tt,ss_hot,ff_cold,fs_hot,sf_cold`` on the redrawn cell, the bitline falls by 9.8 mV within 1 ns of the read word line and by 11.3 mV within 2 ns at ss_hot, the largest of the five corners (6.1 and 7.1 mV at ff_cold). With VREF at the unread high level less 30 mV and the access bench raising it by 30 mV for a read of 1, the sense amplifier would see its inputs the wrong way round by that much.
* Case 2. ``signoff sim signoff/col16.toml review_write_pulse`` finds the shortest word-line pulse that writes the cell through ideal bitline drivers. On the redrawn cell it is 32 ps at tt, 43 ps at ss_hot, 49 ps at fs_hot, 22 ps at ff_cold and 19 ps at sf_cold. A pulse that just writes at tt is too short at fs_hot, before the drivers and the bitline's resistance and capacitance are added, so the pulse width must be a design value set at the slowest corner.
* Case 3 concerns the sizing loop and the sense amplifier. The sense amplifier is built, and its part is answered in section Sense amplifier input and decision below. The sizing loop is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 44 26 24

   * - case
     - rule for the part
     - shown by
     - state
   * - 1
     - The VREF and ``t_sae`` budget must leave the offset limit of 30 mV plus a stated decision overdrive on both sides of VREF. The high level of RBL is taken with RWL on and N1 discharged, so charge sharing is in it. The access bench also reads a cell six sigma weak at ss_hot.
     - the access bench on col16, with the weak-cell read
     - shown: VREF leaves 30 mV and V_od on both sides, the high level with N1 discharged and fifteen cells holding 0 stays 36.3 to 45.2 mV above VREF moved up by 30 mV, and the weak cell is read at fs_hot, where it is weakest, not ss_hot (section Read timing)
   * - 2
     - The write pulse width and the order of D, WE and WWL are design values beside ``t_sae``, printed in the datasheet. The access bench writes both values through the write drivers with that timing at every corner, and a lost write counts as a wrong read.
     - the access bench on col16 at five corners
     - shown: ``t_wp``, setup and hold are design values (section Write timing) and the access bench writes row 15 with them at every corner before each read, a lost write printing the 8 ns window; the datasheet prints them
   * - 3
     - The sizing loop drives INP from a floating RBL capacitance in its delay bench and constrains the swing at ``t_sae`` with the candidate's own input load. A member is marked signed off only after the access bench has passed with it in col16.
     - ``benches/decision.sp`` drives INP from a floating ``RBL_CAP_F``, the load of col16's odd read bitline without its amplifier (59.1 fF), and prints ``inp_cap_ff`` and ``inp_cap_reset_ff``, which ``tests/test_offset.py::test_input_capacitance_agrees_with_small_signal_load`` holds to the small-signal load of ``tests/cases/input_load_ac.sp`` and between two hand bounds from the gate area on GP; the sizing tests and the final sign-off of the Pareto members
     - the sense amplifier's part shown, with the kickback it found mended by input switches; the sizing loop not built yet, ``vestile:review2:sense_input_load``

Review of the column plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 40 24

   * - id
     - finding
     - shown by
     - state
   * - R13
     - sizing proposes input pairs that cannot be drawn
     - sizing tests that draw every corner of the variable ranges and pass LVS on the smallest and largest
     - open, ``vestile:size``
   * - R14
     - the CI smoke run of sizing finds no feasible candidate
     - the smoke run in ``.ci/run`` with one feasible member and its time printed
     - open, ``vestile:size``
   * - R15
     - read access does not respond to read current
     - the ``narrow_read_pulldown`` fault failing ``spec:read_access`` through the weak-cell read, and the hand check of ``swing_mv``
     - shown: ``t_sae`` set by the weak cell's swing with a stated margin before the fault was run, the weak read printed under ``access_ns`` at fs_hot, ``narrow_read_pulldown`` failing ``spec:read_access`` through it, and ``swing_mv`` held to I t / C in ``tests/test_read_timing.py`` (section Read timing)
   * - R16
     - the sizing run is over its budget
     - the stage times of a timed ``vestile size sense --pop 8 --gen 3``
     - open, ``vestile:size``
   * - R17
     - the layout check can pass a cell by having nothing to prove
     - ``vestile check bitcell8t_2x2`` in ``make check``, which proves the 32 devices of its four placed cells on 40 gates; ``tests/test_check.py::test_manifest_without_devices_fails`` and ``test_tile_proves_every_placed_device``; ``vestile check sense_latch``, whose manifest is the union of its twelve pairs; ``vestile check col4x2`` and ``vestile check col16`` in ``make check``, which prove 178 devices on 372 gates and 2960 devices on 4896 gates with the chosen input pair, with the centroids and rings of every placed sense amplifier; ``tests/test_col16.py::test_layout_check_traces_the_odd_bitline_through_metal_4``
     - shown

Review of the read path and the sense amplifier's repair
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 40 24

   * - id
     - finding
     - shown by
     - state
   * - R18
     - the read path cannot close 4 ns at the slowest decision corner
     - the decision runs at five corners on the chosen pair with INP on the odd bitline's load, and the line of section Read budget, held by ``tests/test_column.py::test_read_budget_line_closes_with_its_margin``; ``read_access`` met at every corner
     - shown: the line closes with the simulated ``t_sae`` of 1.64 ns, 0.007 ns inside 4 ns, and ``read_access`` is met at every corner, at most 3.587 ns at ss_hot (section Read timing)
   * - R19
     - neither extraction holds the column's own resistance on SAE, VREF and the supplies
     - the two col16 RC runs and the bound of ``read_access_rc``
     - open, ``vestile:review3:read_path_resistance``
   * - R20
     - the sizing search judges the signed-off default infeasible
     - the smoke run printing the default as feasible, and a test of both bounds against chi-square table values
     - open, ``vestile:size``
   * - R21
     - CI does not close on two cores with the column's benches
     - the stage times of ``.ci/run`` on eight cores and pinned to two, in each issue's closing note
     - open, ``vestile:budgets:ci_8_cores``: with the read-after-read bench, ``.ci/run`` took 51.1 minutes on eight cores at commit 1f5c630 (tests 805 s, ``signoff run signoff/col16.toml -j 5`` 2228 s, of which the spec 653 s and the faults 1575 s); with the access bench's read of 0x0842, ``.ci/run`` took 74.3 minutes on eight cores at commit 933dcc6 (tests 1189 s, ``signoff run signoff/col16.toml -j 5`` 3227 s, of which the spec 1018 s and the faults 2208 s), while the machine ran the same offset deck up to twice as slowly as two hours earlier; before that read, 39.0 minutes on eight cores at commit f2f580c and 50.2 minutes pinned to two cores at commit 7f072df (tests 658 s, ``signoff run signoff/col16.toml -j 2`` 2307 s, of which the spec 1132 s and the faults 1175 s); measured again as the pattern bench, col16x2 and the sizing smoke run are added; ``signoff run signoff/col16.toml`` itself stays over its own 10 minutes, ``vestile:budgets:col16_signoff``
   * - R22
     - the user's seeded sign-off can fail a row that CI passes
     - the seed-7 figures of every sampled row, section Second draws
     - shown: every sampled row met in the seed-7 draw; ``write_trip_mismatch_fs_cold`` is 3.7 mV inside its limit in the unseeded run, and stays the row nearest its limit
   * - R23
     - a lone 1 among falling neighbours reads as 0
     - the access bench's read of 0x0842 at every corner
     - shown at every corner, with 28.0 mV of coupling in VREF (section Coupling of the read bitlines)
   * - R24
     - a read of 1 right after a read of 0 reads as 0
     - the row ``read_after_read`` at every corner
     - shown at every corner, with the precharge time of R26
   * - R25
     - the decision and access figures omit the load and edges they hold under
     - sections Decision, Read access and Margins at t_sae
     - shown: each states unloaded Q, its SAE edge (20 or 50 ps) and, for access, an ideal VREF
   * - R26
     - a lone 1 read right after a read of 0 reads as 0
     - the row ``read_after_read_lone`` at every corner
     - shown: both words read right at all five corners from 5.1 ns; the precharge time is 5.6 ns

Bitcell write margin
--------------------

The first ``bitcell8t`` passed the nominal write-trip row at every corner, but the cells of a real array did not. A single cell's trip has a sigma near 25 mV under the kit's mismatch, and at fs_hot, where the pass gates are slow and the pull-ups fast, the nominal trip was 0.938 V. About half of the cells of an array would then need more than the 0.95 V limit to be written, and section fs at -40 C, a crossing that the five corners miss, sat within 1 mV of the limit. Rows of the project's own now stand beside the locked ones in ``signoff/col16.toml``:

* ``write_trip_mismatch`` holds abs(mean) + 3 sigma of 40 mismatch samples at fs_hot to 0.95 V.
* ``write_trip_fs_cold`` holds the nominal trip of section fs at -40 C to 0.95 V. It runs in CI as fs_hot with ``at = {temp = -40}``.
* ``write_trip_mismatch_fs_cold`` holds abs(mean) + 3 sigma of 40 samples at that crossing to 0.95 V, in the same way.

The team's goal is a nominal trip at or below 0.85 V at every corner and crossing, inside the 9 um2 area limit. The trip is set by the pass gate against the pull-up, and the pull-up is already at the minimum transistor width of 0.42 um. The pass gate shares the storage row with the pull-down, so its width is the row's height. Every attempt below was drawn by the cell generator at the sizes given, checked and extracted by signoff, and measured with ``python3 benches/sizes_study.py NAME`` and the options shown. That script runs ``signoff sim`` of the writetrip bench at fs_hot, which gives the nominal trip, the fs_cold crossing and 40 mismatch samples in one call. The sigma is the sample standard deviation of the 40 trips.

.. list-table::
   :header-rows: 1

   * - attempt
     - options
     - area (um2)
     - fs_hot (V)
     - fs_cold (V)
     - fs_hot mean, sigma
     - fs_hot mean + 3 sigma (V)
   * - landed sizes
     - ``landed_sizes --storage 0.64 --pull-up-length 0.15``
     - 8.1593
     - 0.9378
     - 0.9499
     - 0.9504 V, 25.4 mV
     - 1.0267
   * - 1, longer pull-up gate
     - ``attempt1 --storage 0.64 --pull-up-length 0.18``
     - 8.2413
     - 0.9152
     - 0.9294
     - 0.9262 V, 24.8 mV
     - 1.0008
   * - 3, tighter read row and wider storage row
     - ``attempt3`` (the defaults)
     - 8.9775
     - 0.8684
     - 0.8874
     - 0.8770 V, 17.0 mV
     - 0.9280
   * - 4, longer pull-up gate on attempt 3
     - ``attempt4_0p20 --pull-up-length 0.20``
     - 9.1529
     - 0.8574
     - 0.8755
     - 0.8638 V, 14.1 mV
     - 0.9060
   * - 4, longer still
     - ``attempt4_0p22 --pull-up-length 0.22``
     - 9.3167
     - 0.8479
     - 0.8658
     - 0.8542 V, 17.2 mV
     - 0.9059

The landed sizes on the current drawing fail li.3 in DRC, because that drawing packs its local interconnect for the wider storage row. Their figures are given only to show that the drawing reproduces the landed cell, whose nominal trip at fs_hot was 0.937 V in the landed datasheet. Attempt 1 took 23 mV off the nominal trip but left the mismatch row 51 mV over its limit. Attempt 3 is the cell as drawn now. Its read word-line pads were moved below the read row so that the read and storage rows stack at the gate end-cap spacing, and the height saved went into the storage row (0.64 to 0.95 um), with the pull-ups at 0.18 um. Both rows are met, with 22 mV to spare under mismatch at fs_hot and 63 mV at the fs_cold crossing. The crossings run (``make crossings``) also takes 40 mismatch samples at every crossing. At fs_cold, abs(mean) + 3 sigma is 0.9465 V, only 3.5 mV inside the limit, so a third row, ``write_trip_mismatch_fs_cold``, holds it in CI. It gives the same 0.9465 V as fs_hot at -40 C, which checks that the corner of the crossings configuration and the ``at`` setting of the CI row select the same models. Attempt 4 shows that each further 0.02 um of pull-up length takes about 10 mV off the trip but widens the cell by about 0.05 um, because the pull-up row and its n-well tap set the cell width (2.375 um, 10 nm wider than the storage row).

Attempt 2 was a pass gate wider than the pull-down on a stepped diffusion. It was not drawn, for two reasons. First, a pass gate wider than 0.95 um needs a taller storage row, and the height is already what the area limit leaves. Second, a narrower pull-down under a 0.95 um pass gate needs a step in the diffusion at the Q contact, and the step must lie 0.25 um past the pass gate (poly.7) and 0.075 um from the pull-down's poly (poly.4). The gap between the two gates at Q then grows from 0.28 to 0.325 um, which widens the storage row past the pull-up row and the cell to about 9.11 um2. The electrical gain is also small. The schematic of attempt 3 with 0.64 um pull-downs, run as ``signoff sim ... writetrip --corner fs_hot --schematic``, trips at 0.8624 V at fs_hot and 0.8801 V at fs_cold, against 0.8691 and 0.8862 V for the schematic of attempt 3 itself.

The goal of 0.85 V is therefore not met. On the cell as drawn the nominal trip is 0.868 V at fs_hot and 0.887 V at the fs_cold crossing, and the other corners and crossings are at or below 0.85 V. Reaching 0.85 V at fs_cold takes about 37 mV more, which by attempt 4 is a pull-up length near 0.25 um and an area near 9.6 um2. Within 9 um2 it would need the n-well tap out of the cell, in a strap column shared by many cells, and the plan ties the well inside every cell. The gap stands as ``vestile:goals:write_trip_0v85`` in ``signoff/pending``.

Hold bench
----------

The first butterfly bench forced one storage node of a closed cell and read the other. The inverter whose output was forced fought the source through the cell's rail and contact resistance, so the curves were shifted and the noise margin read high. The bench now takes both curves from ``bitcell8t_open``, the same drawing with the two local wires that close the loop left out and the inverter gates brought out as ports, so one source drives the gate of each inverter. Because it is never tiled, its tap implant also runs past the bottom edge, as at the end of an array. The forced-port figure is still printed as ``hold_snm_forced_mv`` and judged by no row.

Seevinck's method is the second method. It closes the loop of ``bitcell8t_open`` through two series noise sources poled to push the cell towards the other value, and finds the largest source at which the cell keeps its value (``tests/cases/seevinck_bitcell8t.sp``). Both methods are checked against an ideal-inverter case whose margin is known by hand. On the extracted cell they agree, and the forced port reads 8 to 12 mV high:

.. list-table::
   :header-rows: 1

   * - corner
     - opened loop (mV)
     - Seevinck (mV)
     - forced port (mV)
   * - tt
     - 513.38
     - 513.30
     - 525.78
   * - sf_cold
     - 416.81
     - 416.89
     - 424.43

These figures come from ``tests/test_snm.py::test_seevinck_agrees_with_butterfly_on_extracted_cell``, run on this cell, which holds each lobe of the two methods to 3 mV. On the schematic, which has no wiring resistance, the forced-port and opened-loop figures at sf_cold are the same, 416.11 mV.

Read current
------------

``benches/read_current.sp`` gives the read port's current into RBL at VDD with RWL at VDD and Q at 0. The bitcell datasheet gives it nominal and under 40 mismatch samples at each corner, with the six-sigma-low current from which the column's ``t_sae`` will be set. ``tests/cases/read_discharge.sp`` is its second method. It discharges a capacitor on RBL through the port and takes the current from the slope, and the project's tests hold the two to each other at tt and fs_hot.

The schematic and the extracted cell disagree by more than their wiring explains. In the runs ``signoff sim signoff/col16.toml read_current --corner fs_hot,tt`` with and without ``--schematic``, the extracted cell reads 34.7 uA at fs_hot and 55.1 uA at tt, and the schematic 44.6 and 59.7 uA. The schematic writes RA and RD as one device of two fingers (``w=0.84 nf=2``), and extraction gives each finger as a device of its own (``w=0.42``). Written that way, the schematic reads 36.8 uA at fs_hot and still 59.7 uA at tt, so at the skew corners the kit's model gives a two-finger device other parameters than two single fingers. Every sign-off figure comes from the extracted netlists and is not affected. A schematic run of a multi-finger device at fs or sf, which the sizing loop of the sense amplifier would make, is. The case is ``tests/test_read_current.py::test_schematic_fingers_read_as_single_devices``, kept as an expected failure and listed as ``vestile:misses:schematic_fingers``.

Sense amplifier offset
----------------------

``sense_latch`` is a StrongARM latch followed by an SR latch of two NAND gates. Its input pair was first the user's ``diff_pair(w=2, l=0.5, nf=4, pattern="ABBA", dummies=1, ring="ptap")``. The row ``sense_offset`` holds abs(mean) + 3 sigma of 40 mismatch samples to 30 mV at every corner, after extraction. With the user's pair it was not met, and no size of the rest of the amplifier met it. The pair is now chosen for the amplifier (section Choice of the input pair).

The pair alone decides this. The kit models the threshold mismatch of each device instance from its own width and length, with a term that grows for narrow and short devices, and extraction writes each of the pair's fingers as a device of its own, 0.5 um by 0.5 um. The bench ``tests/cases/pair_mismatch.sp`` puts the extracted ``sa_pair``, the same drawing as the amplifier's pair, at the reference common mode with 100 uA in its tail. In the run ``signoff sim signoff/primitives.toml pair_mismatch --corner tt --samples 40`` its offset has a sigma of 8.51 mV, so 3 sigma of the pair alone is 25.5 mV of the 30 mV. The latch, the resets and the SR latch add to that, and the latch adds most at cold corners, where it regenerates slowest.

Every attempt below was drawn by the cell generator, checked and extracted by signoff, and measured with ``.venv/bin/python benches/sense_study.py NAME SIZE=VALUE ...``, which then ran the offset bench with 40 samples at all five corners and the decision bench at ss_hot, with VREF at 1.1387 V and INP on 21.3 fF. The sizes not named are those of the cell as then drawn, attempt 3.

.. list-table::
   :header-rows: 1

   * - attempt
     - sizes
     - worst abs(mean) + 3 sigma (mV)
     - sigma (mV)
     - decision at ss_hot, rise / fall (ns)
     - state
   * - 1
     - resets 4 / 1 um (``reset_xy_l=1 reset_out_l=1``)
     - 32.26 at sf_cold
     - 9.63 to 9.70
     - 2.30 / 2.76
     - rejected: the long resets lift X, Y, ON and OP above VDD as SAE rises, which lengthens the integration and gives the lowest offset, but they are too weak to reset the comparator; ``tests/cases/sense_hold.sp`` at tt found ON at 0.95 V 5.5 ns after SAE fell, and the next decision wrong
   * - 2
     - resets 4 / 0.3 um (``reset_xy_l=0.3 reset_out_l=0.3``)
     - 40.64 at sf_cold
     - 11.8 to 12.0
     - 2.23 / 2.62
     - rejected, offset
   * - 3
     - resets 4 / 0.15 um, the cell as drawn
     - 37.27 at sf_cold
     - 10.20 to 10.34
     - 2.25 / 2.61
     - drawn; resets within the hold bench at every corner
   * - 4
     - input pair ``w=4`` (``pair_w=4``), four fingers of 1 um, with the rest as drawn
     - 21.70 at tt
     - 5.49 to 5.72
     - 1.74 / 2.11
     - meets the row with 8.3 mV to spare, but is not the user's pair

At the corner crossings the user's pair missed the row as well, from 33.85 mV at fs_cold to 39.98 mV at sf_hot.

Choice of the input pair
~~~~~~~~~~~~~~~~~~~~~~~~

The amplifier's input pair is a design value of ``sense_latch`` (``Sizes`` in ``vestile/cells/sense_latch.py``), chosen to meet the row. The user's command ``vestile pair --kind diffpair --w 2 --l 0.5 --nf 4 --pattern ABBA --dummies 1 --ring ptap -o build/sa_pair.gds`` still draws its own pair, which stays in ``signoff/primitives.toml`` as ``sa_pair``.

Each candidate below was drawn, checked and extracted, and measured with ``.venv/bin/python benches/sense_study.py NAME SIZE=VALUE ... --at decision_window=2.5e-9``, which runs the offset bench with 40 samples, the decision bench and ``tests/cases/input_load_ac.sp`` at all five corners. VREF was 1.1387 V and V_od 20 mV in these runs, so the delay is for an input of 50 mV; INP floated on ``RBL_CAP_F`` as then extracted, 59.1 fF (60.0 fF on the taller column that the chosen pair makes, section Read budget). The sizes not named are those of attempt 3: hold capacitors of 4 um (four 1 um fingers, 0.6 um long), tail 2 um, comparator latch 6 um by 0.3 um in eight fingers, output gates of four 0.42 um fingers. Every width is that of one device, over its fingers.

.. list-table::
   :header-rows: 1

   * - attempt
     - sizes
     - worst abs(mean) + 3 sigma (mV)
     - sigma (mV)
     - decision of 50 mV at tt / ss_hot / ff_cold / fs_hot / sf_cold (ns)
     - V_od within 2.5 ns, worst (mV)
     - load on INP, SAE low / high (fF)
     - slot height (um) and area (um2)
     - state
   * - 5
     - ``pair_w=4 gate_p_w=4``
     - 24.36 at tt
     - 6.68 to 6.89
     - 1.52 / 1.86 / 1.26 / 1.65 / 1.59
     - 19 at sf_cold
     - 45.3 / 7.6
     - 107.76, 511.9
     - rejected: meets the row, but the slowest decision and the largest V_od of those that meet it
   * - 6
     - ``pair_w=4 latch_n_l=0.15 tail_w=4 gate_p_w=4``
     - 43.18 at ss_hot
     - 11.0 to 12.1
     - 1.28 / 1.56 / 1.04 / 1.38 / 1.35
     - 15.5 at sf_cold
     - 45.3 / 7.6
     - 105.06, 499.0
     - rejected, offset: the short comparator latch adds its own mismatch
   * - 7
     - ``pair_w=8 pair_nf=8 latch_n_l=0.15 tail_w=4 gate_p_w=4``
     - 23.20 at ss_hot
     - 6.61 to 7.26
     - 1.11 / 1.38 / 0.91 / 1.25 / 1.18
     - 10 at sf_cold
     - 53.9 / 7.7
     - 112.66, 535.1
     - rejected, offset, for the same reason
   * - 8
     - ``pair_w=8 pair_nf=8 gate_p_w=4``
     - 15.66 at sf_cold
     - 4.04 to 4.16
     - 1.38 / 1.72 / 1.14 / 1.57 / 1.43
     - 11.5 at sf_cold
     - 53.9 / 7.8
     - 115.36, 548.0
     - rejected for attempt 10, which decides within 5% of it, with a lower offset and 10 fF less load
   * - 9
     - ``pair_w=4 pair_l=1 latch_n_l=0.15 tail_w=4 gate_p_w=4``
     - 33.99 at ss_hot
     - 9.06 to 9.92
     - 1.94 / 2.33 / 1.60 / 2.05 / 2.03
     - 59.5 at ss_hot
     - 49.9 / 7.7
     - 110.06, 522.8
     - rejected, offset and decision
   * - 10
     - ``pair_w=8 pair_nf=8 gate_p_w=4 hold_w=2``
     - 14.12 at sf_cold
     - 4.02 to 4.08
     - 1.45 / 1.81 / 1.20 / 1.64 / 1.50
     - 11.5 at ss_hot and sf_cold
     - 43.9 / 7.8
     - 115.36, 548.0
     - drawn
   * - 11
     - ``pair_w=12 pair_nf=12 gate_p_w=4 hold_w=2``
     - 11.58 at sf_cold
     - 3.29 to 3.48
     - 1.47 / 1.84 / 1.21 / 1.70 / 1.50
     - 10.5 at ss_hot
     - 52.4 / 7.9
     - 122.96, 584.1
     - kept as the goal's reserve: lower offset at the same speed, for 8.5 fF more load and 7.6 um more height in each of col16's two amplifier rows
   * - 12
     - ``pair_w=8 pair_l=0.75 pair_nf=8 gate_p_w=4 hold_w=2``
     - 12.68 at tt
     - 3.30 to 3.43
     - 1.80 / 2.19 / 1.51 / 1.98 / 1.88
     - 37.5 at ss_hot
     - 48.2 / 7.9
     - 119.86, 569.3
     - rejected, decision

Attempts 11 and 12 are the two tried toward the team's goal of 15 mV, a wider and a longer pair. The drawn attempt 10, with VREF at 1.117023 V, meets the goal at the five corners and at every corner crossing (below).

The output gates decided the speed at sf_cold. In the first screening runs, with gates of four 0.42 um fingers, a pair of ``w=4`` needed 197 mV to bring Q up within 2.5 ns at sf_cold, and 7 to 28 mV at the other corners. A transient of one decision of 30 mV at sf_cold, on attempt 6's sizes with those gates, showed ON at 0.11 V 1.1 ns after SAE rose, while Q reached 0.91 V only 2.6 ns after it. The pull-up of the NAND gate, a p-channel finger of 0.42 um, had a threshold of 0.99 to 1.02 V at sf_cold in the kit's model (``@m...[vth]`` of the extracted device), so with its gate at 0.1 V it carried 3.8 uA. The schematic, which writes the same device as one of four fingers (``w=1.68 nf=4``), had Q at 0.93 V 1.1 ns after SAE, which is the model difference recorded as ``vestile:misses:schematic_fingers``. Fingers of 1 um (``gate_p_w=4``) brought the same pair to 19 mV (attempt 5). On attempt 6's sizes with the narrow pull-ups, n-channel gates of 0.84 um fingers (``gate_n_w=3.36``) made it worse, beyond the bench's bracket of 256 mV, as they load Q and QB more.

Four more screening runs with the decision bench and the small-signal load alone, on attempt 8, weighed the hold capacitors, the input switches and the tail. Hold capacitors of 2 um (``hold_w=2``) took 10 fF off the load and left V_od at 11.5 mV, which is attempt 10. Input switches of four 1 um fingers (``switch_w=4``) cut the switch's time constant at fs_hot from 201 to 95 ps, but added 7.1 fF of channel on INP, which costs ``t_sae`` about as much as the lag it saves. A tail of 4 um decided faster at ss_hot and slower at sf_cold (V_od 13.5 mV there).

Attempt 10 is drawn: the input pair of eight 1 um fingers, 0.5 um long, hold capacitors of four 0.5 um fingers, 0.6 um long, and pull-ups of the output gates of four 1 um fingers. It meets the row with 15.9 mV to spare and decides as fast as any candidate that meets it. It makes each amplifier 7.6 um taller than the user's pair did, and col16 15.2 um taller, 323.18 um in all.

With the pair chosen and VREF at 1.117023 V, ``signoff run signoff/col16.toml -j 5`` gave abs(mean) + 3 sigma of 13.90, 13.89, 13.63, 13.37 and 14.08 mV at tt, ss_hot, ff_cold, fs_hot and sf_cold, with means of 1.3 to 2.0 mV and sigmas of 3.96 to 4.04 mV. A second draw at the worst corner, ``signoff sim signoff/col16.toml offset --corner sf_cold --samples 40 --seed 11``, gave 13.41 mV. At the corner crossings, ``signoff run signoff/crossings.toml`` gave 12.98 mV at fs_cold to 14.90 mV at sf_hot (page Corner crossings of bitcell8t and sense_latch). The row is met everywhere with at least 15.1 mV to spare, and the team's goal of 15 mV is met at the five corners, at every crossing and in the second draw.

The fault ``half_width_pair`` takes device A of the chosen pair down to four of its eight 1 um fingers, and ``sense_offset`` does not catch it. In the faults check of ``signoff run signoff/col16.toml -j 5`` the planted cell gave 24.32, 22.22, 20.97, 21.92 and 26.20 mV at tt, ss_hot, ff_cold, fs_hot and sf_cold, under the 30 mV of the row, with means of -2.7 to 7.5 mV and sigmas of 6.2 to 6.5 mV against the clean cell's 4.0 mV. A likely reason, not traced further, is that halving device A halves both its current and its share of the capacitance on X, so that X and Y still fall at nearly the same rate. The planted cell's mean offset grows with the input common mode, by about 0.14 mV for each mV of VREF. The drawn VREF was run in the faults check, and a VREF 0.6 mV above it, two budgets that would raise it further and the VREF that the column had before its coupling term were each run with ``signoff sim signoff/col16.toml offset --corner sf_cold,tt --samples 40 --at vref=...`` in a patched copy:

.. list-table::
   :header-rows: 1

   * - VREF
     - how it would be reached
     - planted cell at sf_cold / tt (mV)
   * - 1.117023 V
     - the drawn column, with the coupling of section Coupling of the read bitlines, in the faults check
     - 26.20 / 24.32
   * - 1.117653 V
     - the column with the droop of the cell before its read port's contact rose in li
     - 26.27 / 24.48
   * - 1.1229 V
     - the even bitlines loaded to the odd ones' 104.8 fF, so that the coupling term falls to the odd column's 22.8 mV
     - 27.19 / 25.42
   * - 1.1333 V
     - the lift of the precharge release counted in the high level, at its least of 15.6 mV
     - 28.57 / 27.43
   * - 1.146683 V
     - no coupling term, as before the read of 0x0842 showed the coupling
     - 30.91 / 30.09

The row catches the planted cell only above about 1.1415 V, which would leave 3.6 mV for the coupling of the read bitlines against the 28.0 mV that the extracted column has, so a lone 1 would read as 0 again. The fault is therefore listed as ``col16:faults:half_width_pair`` with its figure on the drawn column, 26.20 mV at sf_cold. The design is not weakened to catch it.

The swing that a six-sigma weak cell develops in 1 ns, by hand: 10.22 uA (mean - 6 sigma at fs_hot, bitcell datasheet) into the odd bitline's 49.68 fF of wiring, 11.7 fF of its devices and the amplifier's 43.4 fF, 104.8 fF in all, gives 10.22 uA x 1 ns / 104.8 fF = 97.5 mV on RBL. On the wiring and the amplifier alone, 93.1 fF, it would be 109.8 mV, so the 11.7 fF of the cells' and the precharge's devices cost 12.3 mV. GP lags INP by the switch's 162 ps at fs_hot, so the pair sees 10.22 uA x 0.838 ns / 104.8 fF = 81.7 mV.

Layout symmetry
~~~~~~~~~~~~~~~

The first drawings had a systematic offset after extraction that the schematic did not have, because the StrongARM latch answers to a difference of a fraction of a femtofarad between its two halves. These were found and mended, each from the extracted netlist of ``signoff extract signoff/col16.toml sense_latch`` and a nominal run of the offset bench at tt:

* The dummies of the comparator's n-channel cross pair sat on X only, at both ends of an ABBA row. The pair is drawn ``ABBABAAB``, which starts on A and ends on B, so X and Y each take one dummy and the same source diffusion. The primitive's end dummies then tied their gate pads across the wire of the row-end node of B and shorted Y to VSS, which LVS found. The pads now go to the side away from that wire, and ``crosspair_nf8`` in ``signoff/primitives.toml`` is the case.
* The NAND gates loaded ON and OP by a gate capacitance that depended on the value the SR latch held, which moved the threshold by 22 to 25 mV with the latch's state. The comparator outputs now drive the lower n-channel devices, whose sources are on VSS, and the hysteresis is under 1.5 mV at every corner.
* The metal 3 lines of the two halves had different neighbours. The lines are now symmetric about the cell's centre, each mirrored pair of the comparator takes mirrored lines, and the pairs are mirrored so that each net's tracks lie on the side of its line. The mean of the 40 samples at tt fell from 59.5 to 2.2 mV, and a nominal run then gave 5.25 mV.
* The common source of the input pair had a track on one side only, beside the drain track of Y, so TAIL coupled 1.89 fF into Y and 0.49 fF into X. The primitives now take a shared source to both sides of the row. The coupling is now 2.0 and 1.76 fF, and the nominal offset at tt fell from 5.0 to 0.25 mV.

With the short resets of the cell as drawn the nominal offset after extraction is 4.75 mV at tt and 5.25 mV at sf_cold, and the mean of the 40 samples is 5.7 to 6.4 mV at the five corners of the sign-off run. The extracted wiring still gives ON 0.8 fF more than OP, which has not been traced to a shape. With the long resets of attempt 1 the mean was 2.9 mV.

Sense amplifier input and decision
----------------------------------

In the first drawing INP was the gate of the input device. With INP floating on the 21.3 fF of a sixteen-cell bitline, firing SAE drew the channel charge of the input device and its Miller charge from the bitline, and INP fell by 220 mV within 3 ns at ss_hot. The decision bench found no input up to its bracket of 256 mV that resolved in both directions, at any VREF from 0.7 to 1.0 V. Two PMOS input switches on SAE now join INP and INN to the gates of the pair, GP and GN, while SAE is low, and open when it rises. Each gate has an equal hold capacitor, an n-channel device now of 2 by 0.6 um, so the charge that the pair takes when the tail turns on comes from the two hold capacitors alike, and the bitline sees none of it. The cost is the load on the bitline while SAE is low, which lowers the swing that the read cell develops. With SAE high INP sees 5.2 to 7.8 fF (``inp_cap_ff``), mostly its own wire.

The decision bench first gave that load as 28.3 to 28.9 fF (``inp_cap_reset_ff``) for input pairs of both ``w=2`` and ``w=4``, although the gate on GP grows by 1 um2. The bench read INP 100 ps after a charge step of 100 ps, and the hold capacitor and the input device lie behind the input switch, which lets GP follow INP with a time constant of 156 to 229 ps, and 522 ps at sf_cold, where its 0.42 um p-channel fingers are weakest (``tau_ps`` of ``tests/cases/input_load_ac.sp``, on the cell as drawn). The step had therefore reached little of what lies behind the switch, and the figure was mostly the wire and the switch. The small-signal load at 1 MHz of the same bench is 42.4 fF for ``w=2`` and 44.9 fF for ``w=4`` at tt. The pair adds less than its oxide capacitance of 8.3 fF/um2, because while SAE is low its tail is off and its source floats at 0.76 to 0.84 V, so its gate is in weak inversion. The bench now reads INP 3 ns after the step, past five time constants, and ``tests/test_offset.py::test_input_capacitance_agrees_with_small_signal_load`` holds the two to 5% at ss_hot. On the cell as drawn, with the hold capacitor at 1.2 um2 of gate (about 10 fF inverted) and the input device at 4 um2, the load is 43.5 fF at every corner. How it divides among the hold capacitor, the input device, the switch and the wire was not measured.

The second method of the offset is ``tests/cases/offset_ramp.sp``, a slow ramp of INP with SAE fired every 40 ns. On the samples of ``tests/test_offset.py::test_ramp_agrees_with_bisection`` at tt it read 1 to 1.75 mV below the bisection with the user's pair (-5.5 against -4.0, 5.0 against 6.0 and 9.5 against 11.25 mV). With the chosen pair only one of the test's four samples has an offset above the test's 3 mV, and the ramp reads 5.25 against 6.25 mV. The ramp reads low because it resets the comparator for 28 ns between decisions and the bisection starts every step from the operating point. The ramp first took SAE high for 3 ns only, which left decisions within a few mV of the threshold unfinished and read a hysteresis of 5 mV that the bisection did not see. It now keeps SAE high for the bisection's window of 12 ns.

The decision window runs from SAE at half VDD to Q at 90% or 10% of VDD, and V_od is the least input that resolves within it. With the user's pair and the output gates of 0.42 um fingers, the window was 3.5 ns and V_od 20 mV, set at ss_hot (``vod_mv`` 15 to 16 mV at VREF 1.1187 to 1.1387 V), with INP on the 21.3 fF of sixteen cells. The second review found that at sf_cold the same amplifier needed 43.5 mV, and that a window of 3.5 ns left too little of the 4 ns read access for the bitline (R18).

The decision bench's INP now floats on ``RBL_CAP_F``, the load of col16's odd read bitline without its amplifier: the largest extracted wiring of the odd bitlines, 49.68 fF, with the junction and overlap capacitance of sixteen cells and the precharge, 11.7 fF, from ``benches/rbl_load.sp`` (``vestile/cells/column.py`` gives the runs). The window comes from the read budget below, and V_od is the larger of the rising and falling figures at the worst of the five corners, rounded up to whole mV. On the amplifier as drawn, in the study runs that ``vestile/cells/column.py`` names (VREF at 1.1387 V and INP on 59.1 fF), windows of 2, 2.25 and 2.5 ns gave a worst V_od of 61.5, 22.5 and 11.5 mV, each at ss_hot with Q falling, and 18.5, 14 and 11.5 mV at sf_cold with Q rising. The window is 2.5 ns. VREF is H less the coupling of a high bitline to its falling neighbours, the offset limit and V_od, 1.188054 - 0.028031 - 0.030 - 0.013 = 1.117023 V, with H from ``review_rbl_droop`` at ss_hot (second review, case 1) and the coupling from section Coupling of the read bitlines. With that VREF, ``signoff sim signoff/col16.toml decision --corner tt,ss_hot,ff_cold,fs_hot,sf_cold --at delay_input=0.013`` printed ``vod_mv`` 7, 13, 6.5, 4.5 and 11.5 mV, so V_od is 13 mV. These values are written once in ``vestile/cells/column.py``.

Read budget
-----------

``t_sae`` plus the decision time at V_od at the worst corner, plus the edges, is at most 4 ns, with a margin of 0.19 ns:

* ``t_sae`` is estimated by hand at fs_hot, where the six-sigma weak cell is weakest. A read of 0 must take RBL from the precharged 1.2 V to VREF less 30 mV and V_od with VREF moved 30 mV against it, a swing of 11.9 + 28.0 + 2 x (30 + 13) = 126.0 mV. The weak cell's 10.22 uA charges the bitline's 61.4 fF and the amplifier's 43.4 fF, 104.8 fF in all, in 104.8 fF x 126.0 mV / 10.22 uA = 1.292 ns. GP follows INP through the switch with a time constant of 162 ps at fs_hot, which a ramp adds as a lag of at most that, so ``t_sae`` is about 1.454 ns from RWL.
* The decision time at V_od is the slower direction at the slowest corner, from SAE at half VDD to Q at half VDD for an input of 13 mV: 2.253 ns at ss_hot with Q falling (1.87, 1.59, 1.98 and 2.01 ns at tt, ff_cold, fs_hot and sf_cold).
* The edges, RWL from half VDD to the cell's full current and the edge of SAE, are given 0.1 ns.

1.454 + 2.253 + 0.1 = 3.81 ns, 0.19 ns inside the 4 ns of ``read_access``. ``tests/test_column.py::test_read_budget_line_closes_with_its_margin`` holds the line and its parts. Section Read timing sets ``t_sae`` by simulation of the weak cell on the extracted column, 1.64 ns, and the line with that ``t_sae`` closes 0.007 ns inside 4 ns.

The line holds at the five corners, not at every crossing. The decision bench, run once at the crossings with ``signoff sim signoff/crossings.toml decision --corner ss_cold,ff_hot_slow_wires,ss_hot_fast_wires,fs_cold,sf_hot,tt --at delay_input=0.013``, gave a V_od of 25 mV at ss_cold (Q falling) and 13.5 mV at fs_cold, and a decision time at 13 mV of 2.65 ns at ss_cold and 2.27 ns at fs_cold, against 3 to 13 mV and at most 2.25 ns elsewhere. The weak cell is weaker at the cold crossings too. ``signoff sim signoff/col16.toml read_current --corner ss_hot --at temp=-40 --samples 40`` and the same at fs_hot gave a mean - 6 sigma of 8.61 uA at ss_cold (mean 36.52, sigma 4.65 uA) and 3.54 uA at fs_cold (mean 32.19, sigma 4.78 uA), against 10.22 uA at fs_hot. At fs_cold the hand estimate of ``t_sae`` would be near 3.9 ns, and the line cannot close there. The bench's own check that the selected cell leaks a measurable current into RBL failed in 2 and 3 of those samples, whose leakage at -40 C read as 0 A, so the figures were taken from the read currents of all 40 samples. The five corners are the specification's, and ``read_access`` is held at those, but the plan's crossings rule asks for the block to be mended or the case listed, so the case is listed as ``vestile:crossings:read_path_cold``. The access bench at the crossings (section Read timing) confirms it.

Weak read cell
--------------

The access bench reads a six-sigma weak cell at the farthest row of col16 by lowering that row's RWL. Mismatch cannot be placed on one cell of the array because signoff renumbers the extracted devices. The level is the RWL voltage at which the nominal extracted ``bitcell8t``, holding 0 with RBL at VDD, reads the read port's six-sigma-low current at fs_hot, 10.22 uA (``WEAK_READ_CURRENT_A``). It is written once in ``vestile/cells/column.py`` as ``WEAK_RWL_V``, and ``vestile build`` writes it to ``build/spice/column.spice`` as ``weak_rwl`` beside ``weak_read_current``. The level is a design value and is never found again on the cells under test. A fault that weakens every cell, such as ``narrow_read_pulldown``, must then read below the current that ``t_sae`` was set for.

``benches/weak_read.sp`` finds the level by bisection on RWL to 0.1 mV in one ngspice process, with ``alterparam``, ``reset`` and ``op`` at each of its 14 steps. Its target is ``weak_read_current``. It prints no figure when the target is not positive, lies within the leakage at RWL = 0 or exceeds the current at RWL = VDD, and an unreadable target voids the run. The design level comes from ``signoff sim signoff/col16.toml weak_read --corner fs_hot --out build/signoff/weak``:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - ``weak_rwl_v``
     - 0.922375 V
   * - ``weak_read_ua``
     - 10.2180 uA
   * - ``full_read_ua``, RWL at VDD
     - 34.6704 uA

The other corners are given for information, each with its own mean - 6 sigma from the bitcell datasheet. Only the fs_hot level is applied, because fs_hot sets ``t_sae``. Each row is ``signoff sim signoff/col16.toml weak_read --corner C --at weak_read_current=I --out build/signoff/weak_C``.

.. list-table::
   :header-rows: 1

   * - corner C
     - target I (uA)
     - RWL level (V)
     - read at the level (uA)
     - read with RWL at VDD (uA)
   * - tt
     - 22.52
     - 0.938489
     - 22.5214
     - 55.1319
   * - ss_hot
     - 13.28
     - 0.930066
     - 13.2818
     - 35.904
   * - ff_cold
     - 35.16
     - 0.947278
     - 35.1604
     - 79.1422
   * - fs_hot
     - 10.22
     - 0.922375
     - 10.218
     - 34.6704
   * - sf_cold
     - 41.97
     - 0.95072
     - 41.9758
     - 84.778

The second method puts the weakness into the devices instead of the word line. ``tests/cases/read_port_shifted.sp`` writes RA and RD as two single fingers of 0.42 um each, as extraction gives them, because two-finger devices read more current at fs in a schematic run (``vestile:misses:schematic_fingers``). The threshold of every finger is raised by the same number of sigma. The kit's ``nfet_01v8`` computes its own ``delvto`` from the mismatch draw and passes none through from the instance, so each shift is a DC source in series with the finger's gate. The sigma is taken from the kit's mismatch model in ``$PDK_ROOT/sky130A/libs.tech/combined/continuous``, which varies only the threshold. For one 0.42 by 0.15 um finger it is 3.356 mV / sqrt(w l) times the model's length, width and area factors (1.4187, 1.5483 and 1.8879), or 55.45 mV at every corner. As a check, ``signoff sim signoff/col16.toml finger_vth --corner fs_hot --schematic --samples 40 --out build/signoff/finger_vth -j 2`` read the threshold of a lone finger (``tests/cases/finger_vth.sp``) with a sigma of 62.80 mV over 40 samples. That is 13% above the model and inside the 95% interval of a 40-sample sigma (0.78 to 1.22 times).

Each port of the deck also floats on 104.8 fF (``RBL_CAP_F`` and ``INPUT_LOAD_F``) charged to 1.2 V, and the deck times the read swing of 126.0 mV (``READ_SWING_V``) from the release of the bitline. Beside the shifted port it holds a nominal port of the same fingers at ``weak_rwl`` and a whole ``bitcell8t`` at ``weak_rwl``, which is the schematic cell under ``--schematic`` and the extracted cell without it. The deck was run both ways at fs_hot, as ``signoff sim signoff/col16.toml read_port_shifted --corner fs_hot --schematic --out build/signoff/read_port_shifted`` (schematic run) and the same without ``--schematic`` into ``build/signoff/read_port_shifted_extracted`` (extracted run). The kit's fingers read the same in both.

.. list-table::
   :header-rows: 1

   * - read port
     - RWL
     - read at RBL = VDD (uA)
     - swing of 126.0 mV (ps)
     - run
   * - extracted cell, nominal
     - 0.922375 V
     - 10.2180
     - 1344.83
     - extracted
   * - single fingers, nominal
     - 0.922375 V
     - 10.5938
     - 1278.61
     - schematic
   * - single fingers, every finger +6 sigma (332.7 mV)
     - VDD
     - 2.8372
     - 4727.1
     - schematic
   * - single fingers, every finger +3.860 sigma
     - VDD
     - 10.2219
     - 1312.33
     - schematic
   * - single fingers, nominal
     - VDD
     - 36.8187
     - not timed
     - schematic
   * - schematic cell of two-finger devices, nominal
     - 0.922375 V
     - 15.0017
     - 900.73
     - schematic

With both devices six sigma slow, the port reads 2.84 uA, 28% of the weak cell's current, and takes 4.73 ns for the swing against 1.34 ns for the lowered-RWL cell. Such a port is far beyond a six-sigma cell. An equal shift of 3.860 sigma on every finger already gives the six-sigma-low current of 10.22 uA.

At that equal current, the shifted port and the lowered-RWL cell take 1312.3 and 1344.8 ps for the swing, 2.5% apart. The hand estimate of the read budget, C times the swing over the current, gives 1291.6 ps. The extracted cell's own capacitance on RBL, 1.97 fF at fs_hot (``RBL_CELL_CAP_F`` and ``RBL_CELL_DEVICE_F``), is counted here on top of the 104.8 fF, which already holds the sixteen cells of the column, and accounts for about 2% of its longer time. A word line lowered to 0.922 V therefore develops the swing like a cell whose devices are weak by the same current.

The nominal fingers at the same level read 10.59 uA, 3.7% above the extracted cell. With RWL at VDD they read 36.82 uA against the extracted cell's 34.67 uA, the gap between single schematic fingers and the extracted port that section Read current gives. The schematic cell reads 15.00 uA at the level because of its two-finger devices, so the level must be found on the extracted cell and not on the schematic.

``tests/test_weak_read.py`` holds these results. It checks the bench at fs_hot against ``WEAK_RWL_V`` within 1 mV and ``WEAK_READ_CURRENT_A`` within 1%, and checks that targets just above the full read current, not positive, below the leakage at RWL = 0 or unreadable give no level. It also checks the deck's sigma against the kit's model within 0.01 mV and the sampled sigma against the 95% interval. For the comparison, the extracted cell must read within 1% of the weak current and discharge within 5% of the hand estimate, the shifted port at six sigma must read under a third of the weak current and take over three times as long, and the equal shift must lie between 3.5 and 4.2 sigma and discharge within 5% of the extracted cell.

Read timing
-----------

A read precharges RBL with PCHB low, releases it, raises RWL and raises SAE ``t_sae`` later. The amplifier decides when SAE rises, and its SR latch holds Q until the next decision. The values below are design values in ``vestile/cells/column.py``, and ``vestile build`` writes them to ``build/spice/column.spice`` for the benches. Every time is taken between the 50% points of its edges.

.. list-table::
   :header-rows: 1

   * - value
     - parameter
     - design value
     - set against
   * - sense delay, RWL to SAE
     - ``t_sae``
     - 1.64 ns
     - the six-sigma weak cell at fs_hot past VREF less 30 mV and V_od, and 25.2 mV further
   * - swing margin at ``t_sae``
     - ``sae_swing_margin``
     - 25.2 mV, 20% of the 126.0 mV swing
     - the lag of GP behind RBL through the input switch, 16 mV at the weak cell's slope
   * - write recovery, WE falling to PCHB rising
     - ``t_write_recovery``
     - 2 ns
     - the rise of the write bitline through the write driver's 0.84 um pull-up
   * - RWL of the weak cell
     - ``weak_rwl``
     - 0.922375 V
     - a nominal cell reading the six-sigma-low 10.22 uA at fs_hot (section Weak read cell)

The access bench
~~~~~~~~~~~~~~~~

``benches/access.sp`` (bench ``access``, the figure of ``read_access``) writes row 15 of the extracted col16 through its write drivers with the column's setup, pulse and hold, and reads it four times: a 0, a 1, a 0 of the weak cell, whose RWL rises only to ``weak_rwl``, and the word 0x0842. In the first three every column takes the same data, so that VREF, from an ideal source, can be moved 30 mV against each read, down for a 0 and up for a 1. Q starts high, so each of these reads must toggle Q. The word holds a lone 1 in columns 1, 6 and 11, whose read bitlines must stay high while every neighbour falls, and VREF is moved up by 30 mV against them. Their Qs must toggle from the weak read's 0, and every other Q must stay at 0 through the whole window. Before each read the fifteen other rows are written, with a long pulse, to the opposite of row 15. Under a read of 1 they hold 0 and leak RBL down, and the cell read had held 0 before, so its N1 is discharged (second review, case 1). Under a read of 0 they hold 1 and do not help it. ``benches/access.py`` reads the waveforms with ``vestile/measure/access.py``. It prints ``access_ns`` from RWL at half its level to Q at half VDD for the even and the odd column, each the worse of the reads of 0 and 1, once for the word, the slowest of its lone 1s, and once more at fs_hot (``T_SAE_CORNER``) for the weak read. A read whose Q does not start at the other value, does not cross half VDD towards its own, or has left it at the end of the 8 ns window prints 8 ns, and so does the word when any of its sixteen bits is wrong, so a lost write or a wrong read fails the row. The bench also prints ``swing_mv``, the fall of the odd RBL from its level when RWL starts to rise to its level as SAE reaches 5% of VDD, before the input switches kick it, and the margins at that instant, RBL's distance beyond the moved VREF.

The deck runs with ``.options klu`` and a ``.tran`` step of 50 ps. In ``signoff sim signoff/col16.toml access --corner fs_hot --at tran_step=2e-11,1e-10,2e-10``, set beside the 50 ps run of ``signoff run signoff/col16.toml``, every read time at 50 ps lay within 0.7 ps of the 20 ps run (the even column's read of 0, 3.4217 against 3.4224 ns), while 100 ps moved a read by 3.9 ps and 200 ps by 18.7 ps. 50 ps keeps every read time within 1 ps of it. One run of the deck at tt, 58.5 ns of transient, repeated outside signoff as ``/usr/bin/time -v stdbuf -oL ngspice -b run.sp`` in a copy of its run folder, with signoff's ``.spiceinit`` (``SPICE_USERINIT_DIR``) and one thread, took 158.7 s of user time and 3.2 s of system time in 168.6 s beside other runs, with a peak resident set of 3.93 GB. Without that ``.spiceinit``, whose ``ngbehavior=hsa`` the kit's models expect, the same deck took 680.6 s and 5.03 GB.

Coupling of the read bitlines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A read bitline that must stay high floats while the bitlines beside it fall, and the capacitance between them pulls it down. ``benches/rbl_coupling.py`` sums that capacitance on the extracted col16 for every column's read node, its RBL with the held input GP of its amplifier (page The column col16, section Extracted bitline load). An inner even column couples 1.98 fF to the other columns' read nodes and an inner odd one 1.99 fF. About 0.74 fF of it comes from each neighbouring column in the array, where the read ports of neighbouring cells face each other across the cell edge, and the rest from the routing of the pair to its amplifiers. With every other read node at 0 V, the even bitline, whose wiring is lighter, falls 28.0 mV and the odd one 22.8 mV. VREF takes the larger as ``RBL_COUPLING_V``.

Two details of the layout keep the coupling at that. The odd RBL runs 115 um over amplifier A in metal 4, and the VSS strap on line 3 runs the amplifier's whole height between it and the odd RBL of the next pair. In each cell the right-hand contact of the read port rises in li to the metal 1 strap of RBL, so that no metal 1 of RBL hangs down at the cell edge beside the next column's contact.

The read of 0x0842 in the access bench measures the same fall. Its lone 1s in columns 1, 6 and 11 are read while every other bitline falls, and the fall is the level of their RBL as SAE starts to rise, in the read of a whole word of 1s less that in the read of the word:

.. list-table::
   :header-rows: 1

   * - corner
     - RBL6, even (mV)
     - RBL11, odd (mV)
     - RBL0, a falling neighbour, at SAE (mV)
   * - tt
     - 26.4
     - 21.8
     - 30
   * - ss_hot
     - 16.7
     - 17.3
     - 304
   * - ff_cold
     - 28.9
     - 22.2
     - 9
   * - fs_hot
     - 14.4
     - 14.6
     - 444
   * - sf_cold
     - 28.9
     - 20.4
     - 11

Where the neighbours reach 0 V before SAE, at ff_cold and sf_cold, the even bitline falls 28.9 mV against the 28.0 mV by hand, and the odd one 22.2 mV against 22.8 mV. ``tests/test_read_timing.py::test_fall_of_a_lone_one_is_the_coupling_term`` holds the even figure to the hand's within 10%. The lift of the precharge release holds the lone 1s 38.13 mV or more above the moved VREF, so the 0.9 mV by which the simulated fall exceeds ``RBL_COUPLING_V`` leaves V_od covered.

Setting t_sae
~~~~~~~~~~~~~

``t_sae`` is set at fs_hot, where the read port's six-sigma-low current is least of the five corners (10.22 uA, against 13.28 uA at ss_hot). The run ``signoff sim signoff/col16.toml access --corner fs_hot --at t_sae=3e-9`` fires SAE late, so that the odd RBL falls on the amplifier's input load while SAE is low. The weak cell took it past VREF less 30 mV and V_od (1.074023 V) 1.3797 ns after RWL (``weak_cross_ns``), and 25.2 mV further 1.6303 ns after RWL (``weak_margin_cross_ns``). ``t_sae`` is that time rounded up to 10 ps, 1.64 ns.

By hand, the weak cell must take RBL from its released level, 16.8 mV above VDD in the same run (``lift_mv``, below), to 1.074023 V less 25.2 mV, a fall of 168.0 mV. On the bitline's 61.4 fF and the amplifier's 43.4 fF at 10.22 uA that takes 104.8 fF x 168.0 mV / 10.22 uA = 1.722 ns, 5.6% more than the bench's 1.6303 ns. The estimate of section Read budget, 1.454 ns, left out the released level and the margin and added the switch's lag as time.

Three effects on RBL were found by this bench and are in these figures:

* The release of the precharge lifts RBL. When RWL starts to rise, the floating bitline stands 15.6 to 37.7 mV above VDD over the five corners and the crossings (``lift_mv``, least at the ff_hot crossing and most at sf_cold). Most of it arrives with the rising edge of PCHB, so the gate overlap and channel charge of the precharge device are the likely path, which was not traced further. This raises the high level and lengthens the fall that a read of 0 needs.
* A read that follows a write of 0 too closely takes the recovery of the write bitline. The driver brings a low WBL back to VDD through its 0.84 um p-channel device in about 2 ns, and the odd RBL, which runs beside WBL over the whole array, couples to it by 6.7 fF of its 104.8 fF. With the precharge released 0.1 ns after WE, ``signoff sim signoff/col16.toml access --corner fs_hot --at t_write_recovery=1e-10`` printed ``lift_mv`` = 54.93 against 16.79 mV with 2 ns, and the weak read failed at 8 ns with RBL 41.1 mV above the moved VREF at ``t_sae``. The write recovery ``t_write_recovery`` of 2 ns is therefore a design value of the column, and the access bench keeps it between every write and read.
* SAE kicks the floating bitline up as it rises, through the input switch's gate and the 1.74 fF between SAE and the odd RBL. In the weak read at fs_hot, RBL stands 27.6 mV higher at SAE's 50% point than as SAE starts to rise. The amplifier samples GP as the switch opens, so only the part of the kick that arrives before then reaches the decision. The swing and margins are therefore taken as SAE starts to rise, and the access times hold the whole effect.

The high level is met with room. A read of 1 leaves RBL 66.4 to 75.8 mV above VREF moved up by 30 mV at the five corners (``margin1_mv``, least at ff_cold), and the lone 1s of the word 0x0842 at least 38.1 mV above it, against the V_od of 13 mV. The lift of the release, which the droop bench of the second review's case 1 did not have, holds it up.

Read access at five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The run ``signoff run signoff/col16.toml -j 5``, on the design values above, printed:

.. list-table::
   :header-rows: 1

   * - corner
     - even 0 / 1 (ns)
     - odd 0 / 1 (ns)
     - lone 1s of 0x0842 (ns)
     - weak even / odd (ns)
     - margin at ``t_sae``, 0 / 1 / lone 1s / weak (mV)
     - swing, odd 0 / weak (mV)
   * - tt
     - 3.1291 / 2.6932
     - 3.0568 / 2.6268
     - 2.7748
     - 3.0495 / 2.9895
     - 979.64 / 66.90 / 41.17 / 231.59
     - 1111.61 / 364.38
   * - ss_hot
     - 3.5867 / 2.9274
     - 3.4672 / 2.8503
     - 2.9734
     - 3.5182 / 3.4483
     - 588.95 / 68.29 / 50.44 / 74.86
     - 723.97 / 210.83
   * - ff_cold
     - 2.8286 / 2.5073
     - 2.7766 / 2.4438
     - 2.6024
     - 2.7748 / 2.7248
     - 1072.11 / 66.40 / 38.13 / 470.15
     - 1202.72 / 601.46
   * - fs_hot
     - 3.4217 / 2.7795
     - 3.2949 / 2.7197
     - 2.8121
     - 3.4042 / 3.3809
     - 503.60 / 67.11 / 51.90 / 33.50
     - 631.37 / 161.79
   * - sf_cold
     - 3.3038 / 2.7465
     - 3.2349 / 2.6330
     - 2.8308
     - 3.3164 / 3.2578
     - 1073.58 / 75.83 / 53.20 / 710.23
     - 1218.03 / 856.31

``read_access`` is met at every corner, at most 3.587 ns at ss_hot, where the even column reads 0 slowest. The weak read, which the row holds at fs_hot only, takes 3.404 ns there, with 33.50 mV beyond the moved VREF at ``t_sae``. At the other corners the weak read keeps the fs_hot level of RWL, which stands for another current, and is printed as ``weak_access_ns`` but not judged. Every bit of the word 0x0842 reads right at every corner, and its lone 1s stand at least 38.13 mV above the moved VREF (column 6 at ff_cold), against the V_od of 13 mV.

This confirms the read budget of section Read budget (R18) by simulation. With ``t_sae`` at 1.64 ns, the line is 1.64 + 2.253 + 0.1 = 3.993 ns, 0.007 ns inside 4 ns (``READ_TIMING_MARGIN_S``), and every read of the table lies inside it, the slowest by 0.41 ns. VREF, V_od and the window stand.

Two hand checks hold the bench's figures, in ``tests/test_read_timing.py``. The swing at SAE is the read current times the time over the load. At fs_hot the sample lies 1.6175 ns after RWL, so the nominal cell's 34.67 uA gives 535.2 mV against the bench's 631.37 mV, and the weak cell's 10.22 uA gives 157.8 mV against 161.79 mV. The nominal figure is 18% high because the amplifier's 43.4 fF lies behind the input switch and follows a fast fall late. The access time is ``t_sae`` plus the decision delay of the amplifier, which ``benches/decision.sp`` measures from SAE to Q through the comparator and the SR latch. ``signoff sim signoff/col16.toml decision --corner fs_hot --at delay_input=0.0335,0.5036``, at the weak and the nominal read's margins, gave a falling delay of 1.760 and 1.502 ns, so 3.400 and 3.142 ns, against 3.381 and 3.295 ns from the access bench.

The planted fault
~~~~~~~~~~~~~~~~~

``tests/faults/narrow_read_pulldown.patch`` keeps one of the two 0.42 um fingers of RD in every cell. The drawing breaks the read row's diffusion between the VSS contact and the N1 contact beside the removed gate, which the 0.555 um between those contacts allows at the diffusion spacing of 0.27 um, and the netlist agrees, so LVS passes. In the faults check of ``signoff run signoff/col16.toml -j 5``, the patched copy printed 8 ns at fs_hot for the weak read of the odd column, with RBL 5.47 mV above the moved VREF at ``t_sae`` (``weak_margin_mv`` = -5.4651) after a swing of 122.89 mV, against 33.50 mV beyond it after 161.79 mV on the clean column. The narrowed port develops 76% of the clean column's swing. The weak read of the even column, with its lighter bitline, still passed in 3.731 ns, and the nominal reads in at most 3.446 ns. The weak cell reads below the current ``t_sae`` was set for, so RBL has not passed the moved VREF at ``t_sae``, the odd column's Q stays high, and the read prints 8 ns. The nominal reads pass, as R15 expected, so the fault is caught through the weak-cell read only, and ``signoff run signoff/col16.toml`` holds it as the ``[[fault]]`` entry ``narrow_read_pulldown``, which must fail ``spec:read_access``.

At the crossings
~~~~~~~~~~~~~~~~

The access bench was run once at the crossings that the five corners miss, as ``signoff sim signoff/col16.toml access`` at ss_hot and fs_hot with ``--at temp=-40`` (ss_cold and fs_cold) and at sf_cold and ff_cold with ``--at temp=85`` (sf_hot and ff_hot). The corners' R and C settings reach only the kit's resistors and capacitors, none of which col16 holds, so ss_hot itself stands for the ss crossing with fast wires, and ff_cold at 85 C for the ff crossing with slow wires. 

The nominal reads hold 4 ns at every crossing but ss_cold, where the even column's read of 0 takes 4.003 ns, and the weak read fails at both cold ones:

.. list-table::
   :header-rows: 1

   * - crossing
     - worst nominal read (ns)
     - lone 1s of 0x0842 (ns)
     - weak read (ns)
     - weak margin at ``t_sae`` (mV)
     - high margin, whole word / lone 1s (mV)
     - lift (mV)
   * - ss_cold, RWL at the fs_hot level
     - 4.0029, failed
     - 3.1094
     - 8, failed
     - -32.97
     - 78.07 / 59.78
     - 37.06
   * - ss_cold, RWL at 0.93226 V (8.61 uA)
     - 4.0029, failed
     - 3.1094
     - 8, failed
     - -17.69
     - 78.07 / 59.65
     - 37.06
   * - fs_cold, RWL at the fs_hot level
     - 3.5700
     - 2.9035
     - 8, failed
     - -55.63
     - 67.48 / 51.59
     - 20.06
   * - fs_cold, RWL at 0.89667 V (3.54 uA)
     - 3.5700
     - 2.9035
     - 8, failed
     - -80.76
     - 67.48 / 51.55
     - 20.06
   * - sf_hot
     - 2.9132
     - 2.7249
     - 2.8294
     - 717.20
     - 67.14 / 38.81
     - 22.86
   * - ff_hot
     - 2.7664
     - 2.5531
     - 2.6789
     - 519.44
     - 66.40 / 39.09
     - 15.62

The rows with their own levels put each cold crossing's own six-sigma-low read current on RWL. That current, 8.61 uA at ss_cold and 3.54 uA at fs_cold (section Read budget), was set into ``signoff sim signoff/col16.toml weak_read --corner ss_hot,fs_hot --at temp=-40 --at weak_read_current=8.61e-6,3.54e-6``, which gave the two levels, and the access runs took them with ``--at weak_rwl=``. A six-sigma weak cell is therefore not read within ``t_sae`` at either cold crossing. Where the weak read fails, the Qs of the lone 1s start the word's read at 1 and only hold it, so the lone 1s' times at the cold crossings come from the same runs with ``--at weak_rwl=1.2``, in which the third read is a nominal read of 0 and every bit of the word toggles or holds as it should. The even column's nominal read of 0 at ss_cold is the decision's: the amplifier needs 25 mV of V_od there (section Read budget) and decides 3 ps too late for 4 ns after the 1.64 ns ``t_sae``. The five corners are the specification's and ``read_access`` holds at all of them, so both cases stay listed as ``vestile:crossings:read_path_cold`` with these figures. Mending the weak read would need a later ``t_sae`` at the cold crossings, which one fixed ``t_sae`` cannot give within 4 ns, or a read port that keeps more of its current at -40 C, and mending the nominal read a faster decision at ss_cold.


Second draws of the sampled rows
--------------------------------

The user's ``vestile signoff col16 ... --seed 7`` will draw other mismatch samples than CI's fixed ones (R22). That draw was run once as ``signoff run signoff/col16.toml --only spec --seed 7 -j 5 --out build/signoff/col16_seed7`` on the cell as drawn, beside the unseeded ``signoff run signoff/col16.toml -j 5`` of the same sources. Every sampled row is met in both.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unseeded run
     - seed 7
   * - ``sense_offset``, worst of five corners
     - 30 mV
     - 14.08 mV at sf_cold (sigma 4.02 mV)
     - 13.94 mV at sf_cold (sigma 3.70 mV)
   * - ``sense_offset`` at tt / ss_hot / ff_cold / fs_hot / sf_cold
     - 30 mV
     - 13.90 / 13.89 / 13.63 / 13.37 / 14.08 mV
     - 13.81 / 13.55 / 13.53 / 12.90 / 13.94 mV
   * - ``write_trip_mismatch`` at fs_hot
     - 0.95 V
     - 0.9279 V
     - 0.9214 V
   * - ``write_trip_mismatch_fs_cold``, section fs at -40 C
     - 0.95 V
     - 0.9463 V
     - 0.9394 V

``write_trip_mismatch_fs_cold`` stands 3.7 mV inside its limit in the unseeded run and 10.6 mV in this draw. The second review put its movement from one draw to the next at about 6 mV, so another draw can still miss it; that margin is the bitcell's, and it stays named here as the row nearest its limit. The offset's second draw at sf_cold with seed 11 is in section Choice of the input pair.

Write timing
------------

A write raises WE and sets D, then pulses WWL. D and WE stay until WWL has fallen. The three times below are design values in ``vestile/cells/column.py``, and ``vestile build`` writes them to ``build/spice/column.spice`` for the benches. Every time is taken at 50% of VDD.

.. list-table::
   :header-rows: 1

   * - value
     - parameter
     - design value
     - set against
   * - write pulse
     - ``t_wp``
     - 330 ps
     - three times the shortest pulse at fs_hot, 107.42 ps
   * - setup of D and WE before WWL rises
     - ``t_write_setup``
     - 1.5 ns
     - the slowest fall of a write bitline, 962.00 ps at sf_cold
   * - hold of D and WE after WWL falls
     - ``t_write_hold``
     - 100 ps
     - twice the 50 ps edge of WWL

``benches/write_pulse.sp`` (bench ``write_pulse``) writes row 15 of the extracted col16 through its write drivers. D alternates, so that the even columns are written to 1 and the odd columns to 0, and every cell first takes the inverse value in a long write. WE is then low for 1.4 ns before it rises again, and WWL15 comes from an ideal source with 50 ps edges. The first run of the deck uses the design setup, pulse and hold, with D and WE changing together and D inverted again at the end of the hold while WE is still high, and prints ``design_write_ok``. The deck then sets D 1.3 ns before WE and raises WWL 1 ns after WE, so that both bitlines have settled, and halves the pulse width within one ngspice process until the bracket is under 0.5 ps. Each run is judged by Q - QB of all sixteen cells of row 15 at its end. The deck prints the shortest pulse that writes (``shortest_pulse_ps``) and the time from WE at 50% to the slowest low write bitline at 10% of VDD, with D set ahead (``bitline_fall_ps``) and with D and WE changing together (``design_bitline_fall_ps``). The run ``signoff sim signoff/col16.toml write_pulse --corner tt,ss_hot,ff_cold,fs_hot,sf_cold -j 5 --out build/signoff/wp`` printed:

.. list-table::
   :header-rows: 1

   * - corner
     - shortest pulse (ps)
     - bitline fall, D ahead (ps)
     - bitline fall, D with WE (ps)
     - design write
   * - tt
     - 89.06
     - 142.66
     - 512.29
     - 1
   * - ss_hot
     - 105.08
     - 179.15
     - 565.02
     - 1
   * - ff_cold
     - 74.22
     - 92.75
     - 474.39
     - 1
   * - fs_hot
     - 107.42
     - 177.11
     - 449.41
     - 1
   * - sf_cold
     - 79.30
     - 115.23
     - 962.00
     - 1

fs_hot is the slowest corner for the pulse, as expected, with ss_hot only 2.3 ps behind it. The figures are 1.55 times those of ``review_write_pulse`` (second review, case 2) at fs_hot and up to 2.0 times at sf_cold, taken at 50% of VDD. That bench has 20 ps edges, counts only the flat top and drives the bitlines ideally. At fs_hot its 49 ps of flat top are 69 ps at 50%. Of the further 38 ps, the longer edges account for about 21 ps (see the edge term below), and the bitline and driver for the rest.

The shortest pulse at fs_hot can be estimated by hand from the kit's currents and the load of the storage node. ``tests/cases/write_currents.sp`` (bench ``write_currents``) gives them for the cell's devices, and the run ``signoff sim signoff/col16.toml write_currents --corner fs_hot`` printed the figures used here. A write of 0 into Q is taken in two steps, followed by the cost of the edges.

#. Q falls from VDD to the trip point of the inverter that it drives, 0.659 V (``trip_v``). The pass gate (0.95/0.15 um, WWL at VDD, WBL at 0) carries 115.3, 107.9 and 99.8 uA at Q = 1.2, 0.929 and 0.659 V, and the pull-up (0.42/0.18 um, QB at 0) 0, 13.6 and 21.0 uA against it. The mean net current by Simpson's rule is 95.2 uA. Q holds 3.95 fF at 0.929 V in the extracted ``bitcell8t`` with WWL on and QB held at 0 (``node_ff``), so this step takes 3.95 fF x 0.541 V / 95.2 uA = 22.4 ps.
#. QB then rises from 0 to the trip point. The other pass gate, a source follower from WBLB at VDD, gives 115.3, 8.5 and 0 uA at QB = 0, 0.330 and 0.659 V, and the pull-up of QB, with Q taken as low, 26.0, 24.2 and 21.0 uA. The mean is 48.8 uA, so this step takes 3.95 fF x 0.659 V / 48.8 uA = 53.3 ps.
#. Over an edge of WWL the pass gate carries on average 0.153 of its full current (``edge_fraction``), so each 50 ps edge is worth 7.7 ps at full current, where the width at 50% counts 25 ps. The pulse must be 50 x (1 - 2 x 0.153) = 34.7 ps longer than its time at full current.

The estimate is 22.4 + 53.3 + 34.7 = 110.4 ps, against 107.42 ps from the bench. For the cell alone the estimate is high, because the two steps overlap and the second takes the pull-down of QB as off. With 20 ps edges it gives 89.6 ps against the 69 ps of ``review_write_pulse``. The bitline and driver, which it leaves out, make up most of that difference in col16. ``tests/test_column.py::test_write_pulse_estimate_agrees_with_the_bench`` runs ``write_currents`` and holds the estimate within a factor of 1.5 of the bench's figure.

The pulse must also write the cells that mismatch makes slower than the nominal one. At fs_hot the write trip of 40 mismatch samples has a mean of 0.877 V and a sigma of 17.0 mV (section Bitcell write margin), so a cell at the mean plus six sigma trips at 0.979 V, 111 mV above the nominal 0.868 V. The bench stands in for that cell by lowering the high level of WWL by the same amount. The run ``signoff sim signoff/col16.toml write_pulse --corner fs_hot --at wwl_high=1.089 -j 1 --out build/signoff/wp_weak`` gave a shortest pulse of 163.28 ps, 1.52 times the nominal figure. ``t_wp`` is 330 ps, three times the nominal figure rounded up to 10 ps and 2.02 times the weak cell's. The rest is kept for what the bench leaves out. Its word line is an ideal source with no row driver and no wiring resistance, and section fs at -40 C, a crossing that the five corners miss, trips 19 mV higher than fs_hot (0.887 V nominal).

The setup must cover the fall of the low write bitline. With D set ahead, WE alone takes the bitline to 10% of VDD in 93 to 179 ps. With D and WE changing together, a write of 0 also waits for the driver's inverter to raise DB, which drives the gates of a 4.2 um pull-down and a pull-up through a 0.84 um p-channel device. That device is slowest at sf_cold, where the bitline reaches 10% of VDD 961.98 ps after WE. The setup is 1.5 ns, 1.56 times that. The design write was run after a write of the inverse word with WE low for 1.4 ns. A shorter gap between two writes to the same column leaves the previously low bitline below VDD, because the driver raises it through 0.84 um pull-ups, and was not checked.

WWL falls from 50% to 0 V in 25 ps, and D's own 50 ps edge starts 25 ps before its 50% point. A hold of 100 ps therefore leaves 50 ps between WWL at 0 V and the first movement of D. The design write checks the worst case, in which D inverts at the end of the hold while WE is still high and the driver pulls the other bitline low at once.

``tests/test_column.py`` holds the three values to these figures and margins without running col16, and checks that ``build/spice/column.spice`` carries them. It also runs the bench on ``tests/cases/ideal_col16``, a column of ideal cells and bitlines whose shortest pulse and bitline fall are known, to check the search, the choice of the slowest bitline and the judgement of the design pulse.

Column layout
-------------

``col16`` is drawn by ``vestile/cells/col16.py`` and signed off in ``signoff/col16.toml`` with
``precharge``, ``write_driver`` and the 4 by 2 array ``col4x2``. These findings came from drawing,
extracting and simulating it.

The comparator of ``sense_latch`` had no metal path to the rest of its supplies. The VSS of the hold
capacitors, input pair, tail and comparator latch is one piece of metal, and the VSS of the output
latch another, and the VDD of the input switches and of the other p-channel pairs are two more. On
the GDS of ``sense_latch`` the layout check's net tracer puts each pair of pieces on two nets, both
labelled VSS or VDD. Magic's extraction joins the VSS pieces through its substrate node and LVS
passed, so the amplifier alone would have carried its tail current through the substrate. In
col16, metal 4 straps on line 3 join each piece to a bus of its own net, and ``sense_latch`` lists
both supplies under ``joined``, so that LVS of the amplifier alone takes them as pieces that the
level above joins.

A ``sense_latch`` is two columns wide, so the odd column's RBL must pass over the amplifier of the
even column. It runs in metal 4 near the slot's left edge, over the amplifier's rings and supply
lines, and not over line 0, where it would lie on SAE for 70 um and take a kick from every rising
edge of SAE. Beside it, the VSS strap on line 3 of the left neighbour runs the height of the
amplifier, so that the odd bitlines of neighbouring pairs do not couple to each other (section
Coupling of the read bitlines). The extracted wiring capacitance of an inner odd RBL is 49.66 to
49.68 fF, against 29.78 to 29.81 fF for an inner even one (``signoff extract signoff/col16.toml
col16``). Of RBL3's capacitance, 15.2 fF is to VSS and 11.2 fF to VDD, 1.47 fF to SAE (0.91 fF on
an even bitline) and 1.46 fF to the internal nodes X, OP and TAIL of the amplifier that it passes.
The access bench therefore sets ``t_sae`` for an odd column, and the decision bench takes the odd
bitline's load (section Sense amplifier input and decision).
Q of an even column runs over the odd column's amplifier in the same way. It couples 0.65, 0.46 and
0.36 fF into that amplifier's X, OP and TAIL, and it toggles while the amplifier below may still be
deciding, so the access bench on the extracted column must read a slow decision beside a fast one.

VREF reaches every amplifier from a bus in channels G1 and G2. With VREF's bus beside the SAE bus,
the extraction of the column gave 19.9 fF between VREF and SAE. A VSS bus between them now takes
that to 11.7 fF, which is mostly the gate overlap of the sixteen input switches on INN and is the
same on every INP (0.86 fF each). Both figures are from ``--only pex`` runs with capacitance only.
A testbench with an ideal VREF source sees none of this, but a reference of high impedance would
take the kick of every SAE edge.

The write driver's pull-down is two 4.2 um devices in series. A deck run while it was drawn, which is not
in the repository, took a 30 fF WBL to 0.12 V in 141 ps after WE on the schematic and in 231 ps on
the extracted cell, at section fs, 85 C and 1.2 V. Pull-downs of 1.68 um took 372 ps on the
schematic. The write pulse and its timing are set in section Write timing, and the access bench is still to write
with them (``vestile:review2:write_timing``).

The extraction of col16 with resistance and capacitance (``pex``) took 65 s of wall time and
0.45 GB at most, measured with ``/usr/bin/time -v`` around ``signoff run signoff/col16.toml --only
drc,lvs,pex -j 6`` of every cell. That netlist holds 4768 devices, 63141 resistors and 45412
capacitors. One transient of it, ``benches/col16_read.sp`` (a write and a read of row 15 in 10 ns,
since replaced by ``benches/access.sp``), had not finished when signoff stopped it after 30 minutes, at a peak of 3.96 GB, in the run
``signoff sim signoff/col16.toml col16_read --corner tt`` with six offset simulations beside it.
With capacitance only, 11544 capacitors and no resistors, the extraction took 10 s and the same
transient 118 s at a peak of 3.82 GB, and it read all sixteen bits back (``read_errors = 0``). The
arrays are therefore extracted with capacitance only. The memory is in the devices, not in the
saved vectors (16 are saved), and it is over the plan's 2.5 GB a run, so at most five of these runs
fit the machine at once (``vestile:budgets:ngspice_memory``).

The sum of the bitcells' 1.31 fF each gives 20.9 fF for sixteen rows. An even bitline adds the
precharge drain's wiring, its jog in channel G1 and the amplifier's INP line, a few fF more, so the
extracted 28.0 to 29.8 fF is of the expected size. The odd bitline's extra 20 fF over about 115 um of
metal 4 is 0.17 fF/um. An isolated line of 0.3 um over the substrate takes 0.076 fF/um by the kit's
Magic coefficients (8.42 aF/um2 of area and 36.68 aF/um of each edge), so the line has a little more
than twice that, which fits a line that runs over the rings and supply lines of the amplifier beside
a supply strap.
