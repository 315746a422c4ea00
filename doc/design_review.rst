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

* Case 1. ``signoff sim signoff/col16.toml review_rbl_droop`` reads a 1 from a cell that held 0 before it was written, so that its N1 is discharged, on a read bitline shared with fifteen cells that hold 0. The bitline falls by 8.0 mV within 1 ns of the read word line and by 9.4 mV within 2 ns at ss_hot (4.6 and 5.5 mV at ff_cold). With VREF at the unread high level less 30 mV and the access bench raising it by 30 mV for a read of 1, the sense amplifier would see its inputs the wrong way round by that much.
* Case 2. ``signoff sim signoff/col16.toml review_write_pulse`` finds the shortest word-line pulse that writes the cell through ideal bitline drivers: 39 ps at tt, 54 ps at ss_hot, 70 ps at fs_hot, 26 ps at ff_cold and 22 ps at sf_cold. A pulse that just writes at tt is too short at fs_hot, before the drivers and the bitline's resistance and capacitance are added, so the pulse width must be a design value set at the slowest corner.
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
