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
     - ``.ci/run`` prints each stage's time; one run of it pinned to two cores (``taskset -c 0,1``) is recorded in the closing note of the bitcell issue
     - shown for the cells built so far; CI runs ``col16.toml`` and ``primitives.toml``, and ``sense.toml`` is left to the sizing smoke run, so the bound is measured again as cells are added
   * - R2
     - sizing run over its budget
     - the sizing issue's timed run of ``vestile size sense --pop 8 --gen 3``
     - open, ``vestile:size``
   * - R3
     - read access has nothing to measure for one data value
     - the access bench at every corner for both data values, and a deck in which a stuck Q prints a figure above 4 ns
     - open, ``col16:spec:read_access``
   * - R4
     - the two sized faults cannot fail their rows
     - the ``[[fault]]`` entries of ``signoff/col16.toml`` and the ``t_sae`` calculation checked against a simulation of the weak cell
     - open, ``vestile:fault:half_width_pair`` and ``vestile:fault:narrow_read_pulldown``
   * - R5
     - primitives short at pattern and dummy edges; wrong width convention
     - width convention: LVS of the two-finger RA and RD of ``bitcell8t`` (``w`` total, ``nf=2``) in ``signoff run signoff/col16.toml``; patterns, ratios, finger counts, dummies and rings: every example of ``signoff/primitives.toml`` clean in DRC and LVS with sizes; unequal drains: ``tests/test_check.py`` (A larger, then B larger)
     - shown
   * - R6
     - the layout check fails the clean sense amplifier
     - a ring around a pair with another device outside it passes and listed dummies pass (``tests/test_check.py``); ``deleted_ring`` and ``broken_centroid`` caught on ``sa_pair`` by ``signoff run signoff/primitives.toml``; ``vestile check sense_latch`` on the clean build
     - shown on ``sa_pair`` and the test cases; the sense amplifier's part open until it is drawn, ``vestile:cell:sense_latch``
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
     - open, ``vestile:cell:col16``
   * - R10
     - memory of parallel array runs
     - peak memory of the pattern bench on the extracted array
     - open, ``col16:spec:pattern_errors``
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

These cases were found by reading the plan. None of the parts they concern is built yet, so each is written here as the rule that the part must follow and stands in ``signoff/pending``.

The first two were simulated on the extracted ``bitcell8t``, and both held for the plan:

* Case 1. ``signoff sim signoff/col16.toml review_rbl_droop`` reads a 1 from a cell that held 0 before it was written, so that its N1 is discharged, on a read bitline shared with fifteen cells that hold 0. In the run ``signoff sim signoff/col16.toml review_rbl_droop --corner tt,ss_hot,ff_cold,fs_hot,sf_cold`` on the redrawn cell, the bitline falls by 9.8 mV within 1 ns of the read word line and by 11.3 mV within 2 ns at ss_hot, the largest of the five corners (6.1 and 7.1 mV at ff_cold). With VREF at the unread high level less 30 mV and the access bench raising it by 30 mV for a read of 1, the sense amplifier would see its inputs the wrong way round by that much.
* Case 2. ``signoff sim signoff/col16.toml review_write_pulse`` finds the shortest word-line pulse that writes the cell through ideal bitline drivers. On the redrawn cell it is 32 ps at tt, 43 ps at ss_hot, 49 ps at fs_hot, 22 ps at ff_cold and 19 ps at sf_cold. A pulse that just writes at tt is too short at fs_hot, before the drivers and the bitline's resistance and capacitance are added, so the pulse width must be a design value set at the slowest corner.
* Case 3 concerns the sizing loop and the sense amplifier, neither of which is built, and was not simulated.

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
     - held in simulation; not built yet, ``vestile:review2:vref_budget``
   * - 2
     - The write pulse width and the order of D, WE and WWL are design values beside ``t_sae``, printed in the datasheet. The access bench writes both values through the write drivers with that timing at every corner, and a lost write counts as a wrong read.
     - the access bench on col16 at five corners
     - held in simulation; not built yet, ``vestile:review2:write_timing``
   * - 3
     - The sizing loop drives INP from a floating RBL capacitance in its delay bench and constrains the swing at ``t_sae`` with the candidate's own input load. A member is marked signed off only after the access bench has passed with it in col16.
     - the sizing tests and the final sign-off of the Pareto members
     - not built yet, ``vestile:review2:sense_input_load``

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

The first butterfly bench forced one storage node of a closed cell and read the other. The inverter whose output was forced fought the source through the cell's rail and contact resistance, so the curves were shifted and the noise margin read high. The bench now takes both curves from ``bitcell8t_open``, the same drawing with the two local wires that close the loop left out and the inverter gates brought out as ports, so one source drives the gate of each inverter. The forced-port figure is still printed as ``hold_snm_forced_mv`` and judged by no row.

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
