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
     - shown for the cells built so far; with col16 laid out whole, ``.ci/run`` took 30.7 minutes on eight cores at commit 63c5784 (tests 505 s, ``signoff run signoff/col16.toml`` 1303 s, of which the faults 1097 s), most of it in the 400 offset runs of the offset row and its fault; signoff ran each of the five faults with ``-j 1``, so ``half_width_pair`` alone took as long as the faults stage; CI runs ``col16.toml`` and ``primitives.toml``, and ``sense.toml`` is left to the sizing smoke run, so the bound is measured again as cells are added
   * - R2
     - sizing run over its budget
     - the sizing issue's timed run of ``vestile size sense --pop 8 --gen 3``
     - open, ``vestile:size``
   * - R3
     - read access has nothing to measure for one data value
     - the access bench at every corner for both data values, and a deck in which a stuck Q prints a figure above 4 ns; the SR latch of ``sense_latch``, which keeps Q while the comparator resets: ``tests/test_sense_latch.py::test_sr_latch_holds_q_through_reset`` (``tests/cases/sense_hold.sp`` at the five corners)
     - the SR latch shown; the access bench open, ``col16:spec:read_access``
   * - R4
     - the two sized faults cannot fail their rows
     - the ``[[fault]]`` entries of ``signoff/col16.toml`` and the ``t_sae`` calculation checked against a simulation of the weak cell
     - ``half_width_pair`` planted, with one input device at two of its four 0.5 um fingers, so every finger keeps a modelled width; it cannot turn a passing row into a failing one while ``sense_offset`` misses on the clean cell (section Sense amplifier offset), ``col16:faults:half_width_pair``; ``narrow_read_pulldown`` open, ``vestile:fault:narrow_read_pulldown``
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
     - open, ``col16:spec:pattern_errors`` and ``vestile:budgets:ngspice_memory``; one transient of the extracted col16 already needs more than 2.5 GB (section Column layout)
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
     - held in simulation; not built yet, ``vestile:review2:vref_budget``
   * - 2
     - The write pulse width and the order of D, WE and WWL are design values beside ``t_sae``, printed in the datasheet. The access bench writes both values through the write drivers with that timing at every corner, and a lost write counts as a wrong read.
     - the access bench on col16 at five corners
     - held in simulation; not built yet, ``vestile:review2:write_timing``
   * - 3
     - The sizing loop drives INP from a floating RBL capacitance in its delay bench and constrains the swing at ``t_sae`` with the candidate's own input load. A member is marked signed off only after the access bench has passed with it in col16.
     - ``benches/decision.sp`` drives INP from a floating 21.3 fF, the extracted RBL of sixteen cells, and prints ``inp_cap_ff`` and ``inp_cap_reset_ff``, which ``tests/test_offset.py::test_input_capacitance_agrees_with_gate_area`` holds to the gate area behind the input switch; the sizing tests and the final sign-off of the Pareto members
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
     - open, ``col16:spec:read_access``
   * - R16
     - the sizing run is over its budget
     - the stage times of a timed ``vestile size sense --pop 8 --gen 3``
     - open, ``vestile:size``
   * - R17
     - the layout check can pass a cell by having nothing to prove
     - ``vestile check bitcell8t_2x2`` in ``make check``, which proves the 32 devices of its four placed cells on 40 gates; ``tests/test_check.py::test_manifest_without_devices_fails`` and ``test_tile_proves_every_placed_device``; ``vestile check sense_latch``, whose manifest is the union of its twelve pairs; ``vestile check col4x2`` and ``vestile check col16`` in ``make check``, which prove 178 devices on 356 gates and 2960 devices on 4768 gates, with the centroids and rings of every placed sense amplifier; ``tests/test_col16.py::test_layout_check_traces_the_odd_bitline_through_metal_4``
     - shown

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

Sense amplifier offset
----------------------

``sense_latch`` is a StrongARM latch whose input pair is the user's ``diff_pair(w=2, l=0.5, nf=4, pattern="ABBA", dummies=1, ring="ptap")``, followed by an SR latch of two NAND gates. The row ``sense_offset`` holds abs(mean) + 3 sigma of 40 mismatch samples to 30 mV at every corner, after extraction. With the user's pair it is not met, and no size of the rest of the amplifier meets it.

The pair alone decides this. The kit models the threshold mismatch of each device instance from its own width and length, with a term that grows for narrow and short devices, and extraction writes each of the pair's fingers as a device of its own, 0.5 um by 0.5 um. The bench ``tests/cases/pair_mismatch.sp`` puts the extracted ``sa_pair``, the same drawing as the amplifier's pair, at the reference common mode with 100 uA in its tail. In the run ``signoff sim signoff/primitives.toml pair_mismatch --corner tt --samples 40`` its offset has a sigma of 8.51 mV, so 3 sigma of the pair alone is 25.5 mV of the 30 mV. The latch, the resets and the SR latch add to that, and the latch adds most at cold corners, where it regenerates slowest.

Every attempt below was drawn by the cell generator, checked and extracted by signoff, and measured with ``.venv/bin/python benches/sense_study.py NAME SIZE=VALUE ...``, which runs the offset bench with 40 samples at all five corners and the decision bench at ss_hot, with VREF at 1.1387 V. The sizes not named are those of the cell as drawn.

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

At the corner crossings the cell as drawn misses the row as well, from 33.85 mV at fs_cold to 39.98 mV at sf_hot (``make crossings``, page Corner crossings of bitcell8t and sense_latch), and the hot crossings are the worst. The team's goal of 15 mV is not met by any attempt with the user's pair, whose own 3 sigma is already above it. A pair of four 1 um fingers meets the row, decides faster and makes the cell no taller. The cell keeps the user's pair, and the choice of pair is left to the sizing loop, whose ranges hold it. The row stands in ``signoff/pending`` as ``col16:spec:sense_offset`` with the figure of the cell as drawn, and the goal as ``vestile:goals:sense_offset_15mv``.

The fault ``half_width_pair`` takes one input device down to two of its four fingers. In the faults check of ``signoff run signoff/col16.toml`` the planted cell gave abs(mean) + 3 sigma of 262.6 mV at ss_hot, with every sample inside the offset bench's bracket of 256 mV, so the fault shows plainly in the figure. It cannot turn a passing row into a failing one while the clean cell misses, so signoff reports that it can catch nothing, and it stands as ``col16:faults:half_width_pair``.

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

In the first drawing INP was the gate of the input device. With INP floating on the 21.3 fF of a sixteen-cell bitline, firing SAE drew the channel charge of the input device and its Miller charge from the bitline, and INP fell by 220 mV within 3 ns at ss_hot. The decision bench found no input up to its bracket of 256 mV that resolved in both directions, at any VREF from 0.7 to 1.0 V. Two PMOS input switches on SAE now join INP and INN to the gates of the pair, GP and GN, while SAE is low, and open when it rises. Each gate has an equal hold capacitor, an n-channel device of 4 by 0.6 um, so the charge that the pair takes when the tail turns on comes from the two hold capacitors alike, and the bitline sees none of it. The cost is the load on the bitline while SAE is low, 28.9 fF at ss_hot (``inp_cap_reset_ff``), which is more than the bitline itself and lowers the swing that the read cell develops. With SAE high INP sees 5.6 fF (``inp_cap_ff``), mostly its own wire.

The second method of the offset is ``tests/cases/offset_ramp.sp``, a slow ramp of INP with SAE fired every 40 ns. On the samples of ``tests/test_offset.py::test_ramp_agrees_with_bisection`` at tt it reads 1 to 1.75 mV below the bisection (-5.5 against -4.0, 5.0 against 6.0 and 9.5 against 11.25 mV), because the ramp resets the comparator for 28 ns between decisions and the bisection starts every step from the operating point. The ramp first took SAE high for 3 ns only, which left decisions within a few mV of the threshold unfinished and read a hysteresis of 5 mV that the bisection did not see. It now keeps SAE high for the bisection's window of 12 ns.

The decision window runs from SAE at half VDD to Q at 90% or 10% of VDD. Q falls only after QB has risen through the second NAND gate, so at ss_hot Q falls 2.6 to 2.8 ns after SAE for an input of 50 mV. With a window of 3 ns, the overdrive that resolved both directions grew faster than VREF fell: ``signoff sim signoff/col16.toml decision --corner ss_hot`` printed ``vod_mv`` 58, 72.5 and 91 at VREF 1.1137, 1.0987 and 1.0887 V, so no VREF met VREF = H - 30 mV - V_od. With a window of 3.5 ns it printed 15, 15.5 and 16 mV at VREF 1.1387, 1.1287 and 1.1187 V. V_od is therefore 20 mV, and VREF is 1.188683 - 0.030 - 0.020 = 1.138683 V, with H from ``review_rbl_droop`` at ss_hot (second review, case 1). These values are written once in ``vestile/cells/column.py``.

A decision window of 3.5 ns leaves little of the 4 ns read access for the bitline, so ``read_access`` is at risk. In the run ``signoff sim signoff/col16.toml decision --corner tt,ss_hot,ff_cold,fs_hot,sf_cold --out build/characterise/decision/nominal``, which ``make characterise`` makes, ``delay_ps`` for an input of 50 mV, the slower of the two directions, is 2.08 ns at tt, 2.61 ns at ss_hot, 1.68 ns at ff_cold, 2.06 ns at fs_hot and 2.88 ns at sf_cold. The wider pair of attempt 4 decides 0.6 ns faster at ss_hot.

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
even column. It runs in metal 4 just inside the slot's left edge, over the amplifier's rings and
supply lines, and not over line 0, where it would lie on SAE for 70 um and take a kick from every
rising edge of SAE. The extracted wiring capacitance of an odd RBL is still 47.1 to 47.4 fF, against
28.6 to 30.5 fF for an even one, in the run ``signoff run signoff/col16.toml --only drc,lvs,pex``.
Of the odd bitline's capacitance, 12.9 fF is to VSS and 9.6 fF to VDD, 1.65 fF to SAE (0.86 fF on an
even bitline) and about 1 fF to the internal nodes X, OP and TAIL of the amplifier that it passes.
The 21.3 fF of sixteen bitcells in ``vestile/cells/column.py``, which the decision bench uses, is
therefore well under the real load, and the access bench must set ``t_sae`` for an odd column.
Q of an even column runs over the odd column's amplifier in the same way. It couples 0.41, 0.34 and
0.31 fF into that amplifier's X, OP and TAIL, and it toggles while the amplifier below may still be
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
schematic. The write pulse and its timing are set by the access bench
(``vestile:review2:write_timing``).

The extraction of col16 with resistance and capacitance (``pex``) took 65 s of wall time and
0.45 GB at most, measured with ``/usr/bin/time -v`` around ``signoff run signoff/col16.toml --only
drc,lvs,pex -j 6`` of every cell. That netlist holds 4768 devices, 63141 resistors and 45412
capacitors. One transient of it, ``benches/col16_read.sp`` (a write and a read of row 15 in 10 ns),
had not finished when signoff stopped it after 30 minutes, at a peak of 3.96 GB, in the run
``signoff sim signoff/col16.toml col16_read --corner tt`` with six offset simulations beside it.
With capacitance only, 11544 capacitors and no resistors, the extraction took 10 s and the same
transient 118 s at a peak of 3.82 GB, and it read all sixteen bits back (``read_errors = 0``). The
arrays are therefore extracted with capacitance only. The memory is in the devices, not in the
saved vectors (16 are saved), and it is over the plan's 2.5 GB a run, so at most five of these runs
fit the machine at once (``vestile:budgets:ngspice_memory``).

The sum of the bitcells' 1.33 fF each gives 21.3 fF for sixteen rows. An even bitline adds the
precharge drain's wiring, its jog in channel G1 and the amplifier's INP line, a few fF more, so the
extracted 28.6 to 30.5 fF is of the expected size. The odd bitline's extra 17 fF over about 115 um of
metal 4 is 0.15 fF/um. An isolated line of 0.3 um over the substrate takes 0.076 fF/um by the kit's
Magic coefficients (8.42 aF/um2 of area and 36.68 aF/um of each edge), so the line has about twice
that, which fits a line that runs over the rings and supply lines of the amplifier.
