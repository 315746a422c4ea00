bitcell8t datasheet
===================

.. This file is written by ``vestile datasheet`` from a sign-off run; edit the generator, not the file.

``bitcell8t`` is an 8T cell: a 6T storage latch with a two-transistor read port (RA on RWL in series
with RD on QB), drawn under the kit's logic rules. Reading never disturbs the storage nodes. Every
figure below comes from the extracted cell (Magic, R and C) simulated by the project's benches in
the run ``signoff run signoff/col16.toml`` (signoff 1.6c, verdict OPEN, 2026-12-27 21:25 UTC, commit 8f6a7ee, sources 22141521fe99).

Size
----

The drawn bounding box, which is also the tiling pitch, is 8.9775 um2 against a limit of 9 um2.
The cell holds its own n-well tap and substrate tap. Rows are mirrored about their shared rails,
VDD on metal 1 at the top edge and VSS on metal 3 at the bottom, and the word lines WWL and RWL run
across on metal 1. WBL, WBLB and RBL run along the column on metal 2, beside a VSS and a VDD strap
that join the rails of every row pair.

The substrate tap lies on the bottom edge and is shared with the mirrored row beyond it, so the
p implant stops at that edge. The lone cell therefore breaks psd.5a there, which is the known
issue ``col16:drc:bitcell8t/psd.5a``. An array must run the tap implant 0.125 um past each of
its end edges, as ``col16`` does.

.. image:: bitcell/bitcell8t.png
   :width: 320

Devices
-------

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W / L (um)
     - fingers
   * - PU_L
     - pfet
     - 0.42 / 0.18
     - 1
   * - PU_R
     - pfet
     - 0.42 / 0.18
     - 1
   * - PD_L
     - nfet
     - 0.95 / 0.15
     - 1
   * - PD_R
     - nfet
     - 0.95 / 0.15
     - 1
   * - PG_L
     - nfet
     - 0.95 / 0.15
     - 1
   * - PG_R
     - nfet
     - 0.95 / 0.15
     - 1
   * - RA
     - nfet
     - 0.84 / 0.15
     - 2
   * - RD
     - nfet
     - 0.84 / 0.15
     - 2

The storage row, which gives the pass gates and pull-downs their width, is as wide as the area
limit leaves room for, and the pull-ups are drawn longer than the minimum. Both let the cell be
written at fs_hot, where the pass gates are slow and the pull-ups fast.

Figures at each corner
----------------------

All corners are at VDD 1.2 V. tt is tt, 27 C, nominal wires. ss_hot is ss, 85 C, high R and C. ff_cold is ff, -40 C, low R and C. fs_hot is fs (slow NMOS, fast PMOS), 85 C. sf_cold is sf (fast NMOS, slow PMOS), -40 C.
Leakage is specified at tt only, so the sign-off run gives it at tt alone. Leakage at every
corner is given in its own section below.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
     - fs_hot
     - sf_cold
   * - Hold static noise margin (mV)
     - at least 200
     - 513
     - 519
     - 495
     - 489
     - 417
   * - Write trip, WWL voltage (V)
     - at most 0.95
     - 0.788
     - 0.799
     - 0.772
     - 0.868
     - 0.685
   * - Standby leakage (stretch) (pA)
     - at most 100
     - 1.3
     - not run
     - not run
     - not run
     - not run
   * - Data retention voltage (stretch) (V)
     - at most 0.5
     - 0.12
     - 0.16
     - 0.23
     - 0.33
     - 0.4

Leakage at every corner
-----------------------

The specification states leakage at tt only. The run
``signoff sim signoff/col16.toml leakage --corner tt,ss_hot,ff_cold,fs_hot,sf_cold --out build/characterise/leakage/nominal``,
run by ``make characterise``, gives it at every corner,
worse of the two stored values. At fs_hot the fast pull-ups conduct in subthreshold, so a
column of 256 cells draws about 256 times the figure below in standby.

.. list-table::
   :header-rows: 1

   * - corner
     - leakage (pA)
   * - tt
     - 1.3
   * - ss_hot
     - 16.5
   * - ff_cold
     - 0.033
   * - fs_hot
     - 797
   * - sf_cold
     - 0.025

Write trip under mismatch
-------------------------

The write trip of 40 mismatch samples of one cell at each corner, from
``signoff sim signoff/col16.toml writetrip --corner C --samples 40 --out build/characterise/writetrip/C`` at every corner C, with the nominal values from ``signoff sim signoff/col16.toml writetrip --corner tt,ss_hot,ff_cold,fs_hot,sf_cold --out build/characterise/writetrip/nominal``, both run by ``make characterise``.
The sigma is the sample standard deviation (n - 1), and the worst sample is the highest trip.
The specification holds the nominal trip at every corner to at most 0.95 V. The project's row
``write_trip_mismatch`` also holds abs(mean) + 3 sigma of the 40 samples at fs_hot to 0.95 V, and
``write_trip_fs_cold`` and ``write_trip_mismatch_fs_cold`` hold the nominal trip and abs(mean) + 3 sigma
of section fs at -40 C to the same limit.

.. list-table::
   :header-rows: 1

   * - corner
     - nominal (V)
     - mean (V)
     - sigma (mV)
     - mean + 3 sigma (V)
     - worst sample (V)
   * - tt
     - 0.7876
     - 0.7953
     - 17.5
     - 0.8480
     - 0.8408
   * - ss_hot
     - 0.7987
     - 0.8069
     - 17.5
     - 0.8595
     - 0.8527
   * - ff_cold
     - 0.7722
     - 0.7798
     - 17.4
     - 0.8319
     - 0.8252
   * - fs_hot
     - 0.8684
     - 0.8770
     - 17.0
     - 0.9279
     - 0.9212
   * - sf_cold
     - 0.6854
     - 0.6939
     - 18.2
     - 0.7484
     - 0.7398

Each direction on its own:

.. list-table::
   :header-rows: 1

   * - corner
     - written
     - nominal (V)
     - mean (V)
     - sigma (mV)
     - mean + 3 sigma (V)
     - worst sample (V)
   * - tt
     - 1 to 0
     - 0.7868
     - 0.7824
     - 18.2
     - 0.8370
     - 0.8216
   * - tt
     - 0 to 1
     - 0.7876
     - 0.7883
     - 19.5
     - 0.8468
     - 0.8408
   * - ss_hot
     - 1 to 0
     - 0.7976
     - 0.7939
     - 18.3
     - 0.8488
     - 0.8335
   * - ss_hot
     - 0 to 1
     - 0.7987
     - 0.7997
     - 19.7
     - 0.8587
     - 0.8527
   * - ff_cold
     - 1 to 0
     - 0.7706
     - 0.7670
     - 18.1
     - 0.8213
     - 0.8060
   * - ff_cold
     - 0 to 1
     - 0.7722
     - 0.7728
     - 19.4
     - 0.8311
     - 0.8252
   * - fs_hot
     - 1 to 0
     - 0.8684
     - 0.8646
     - 17.7
     - 0.9176
     - 0.9020
   * - fs_hot
     - 0 to 1
     - 0.8684
     - 0.8697
     - 19.4
     - 0.9278
     - 0.9212
   * - sf_cold
     - 1 to 0
     - 0.6836
     - 0.6792
     - 19.7
     - 0.7381
     - 0.7218
   * - sf_cold
     - 0 to 1
     - 0.6854
     - 0.6863
     - 20.6
     - 0.7480
     - 0.7398

Read current under mismatch
---------------------------

The read current flows into RBL at VDD through RA and RD of a cell holding 0 with RWL at VDD.
It is taken from 40 mismatch samples of one cell at each corner, from
``signoff sim signoff/col16.toml read_current --corner C --samples 40 --out build/characterise/read_current/C`` at every corner C, with the nominal values from ``signoff sim signoff/col16.toml read_current --corner tt,ss_hot,ff_cold,fs_hot,sf_cold --out build/characterise/read_current/nominal``, both run by ``make characterise``.
The sigma is the sample standard deviation (n - 1). The sense delay ``t_sae`` is set from the
six-sigma-low current, mean - 6 sigma, which is lowest at fs_hot (10.2 uA).

.. list-table::
   :header-rows: 1

   * - corner
     - nominal (uA)
     - mean (uA)
     - sigma (uA)
     - mean - 6 sigma (uA)
     - least sample (uA)
   * - tt
     - 55.13
     - 55.31
     - 5.47
     - 22.51
     - 40.37
   * - ss_hot
     - 35.90
     - 36.10
     - 3.80
     - 13.28
     - 25.77
   * - ff_cold
     - 79.14
     - 79.13
     - 7.33
     - 35.16
     - 59.12
   * - fs_hot
     - 34.67
     - 34.87
     - 4.11
     - 10.22
     - 23.83
   * - sf_cold
     - 84.78
     - 84.85
     - 7.15
     - 41.97
     - 65.13

The same runs give the leakage into RBL at VDD of a selected cell holding 1 (RWL at VDD) and
of an unselected cell holding 0 (RWL at 0). Fifteen unselected cells share RBL with the read cell.
Even if all fifteen leaked as much as the greatest sample of any corner, they would draw 42.1 pA,
4.1 ppm of the lowest six-sigma-low read current.

.. list-table::
   :header-rows: 1

   * - corner
     - selected 1, nominal (fA)
     - selected 1, mean (fA)
     - selected 1, greatest (fA)
     - unselected 0, nominal (fA)
     - unselected 0, mean (fA)
     - unselected 0, greatest (fA)
   * - tt
     - 31.3
     - 97.1
     - 481
     - 39.5
     - 138
     - 1379
   * - ss_hot
     - 1062
     - 1142
     - 1591
     - 586
     - 699
     - 2080
   * - ff_cold
     - 0.860
     - 3.82
     - 25.6
     - 1.05
     - 6.82
     - 91.7
   * - fs_hot
     - 1110
     - 1241
     - 1904
     - 654
     - 830
     - 2810
   * - sf_cold
     - 2.05
     - 11.4
     - 84.5
     - 2.58
     - 20.8
     - 303

Low supply
----------

The specification fixes the supply at 1.2 V, so the figures at 1.08 V bind nothing. They come from
the run ``signoff run signoff/crossings.toml`` (signoff 1.6c, verdict PASS, 2026-12-27 20:50 UTC), made by ``make crossings``, on the extracted cell with
nominal wires at 85 C.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, 85 C, 1.08 V
     - fs, 85 C, 1.08 V
   * - Hold static noise margin (mV)
     - 452
     - 426
   * - Write trip, WWL voltage (V)
     - 0.738
     - 0.832

Butterfly curves
----------------

The hold butterflies of the same run, word lines low and bitlines at VDD, one pair of curves for
each corner. They are taken from ``bitcell8t_open``, the same drawing with its storage loop cut
inside the cell, so that one source drives both gates of an inverter and no inverter fights it.
It is never tiled, so its tap implant runs past the bottom edge as at the end of an array, which
changes no extracted device or capacitance.
The project's tests check the smaller lobe against Seevinck's series-source method on the same
cell to 3 mV at tt and sf_cold. The plot is drawn by ``doc/butterfly.py``.

.. image:: butterfly.png
   :width: 480

Sense amplifier
---------------

``sense_latch`` is a StrongARM latch with input switches and hold capacitors, followed by an SR
latch of two NAND gates. Q goes high when INP was above INN. SAE low resets the comparator,
and the SR latch keeps Q.

Input offset
~~~~~~~~~~~~

The offset is the input, INP less INN with INN at VREF, above which Q resolves high. The bench
``offset`` finds it by bisection, once with Q held low and once with Q held high before SAE
rises, and gives the mean of the two thresholds. A positive offset means that INP must exceed
INN by that much. The figures come from 40 mismatch samples at each corner of the run
``signoff run signoff/col16.toml`` (signoff 1.6c, verdict OPEN, 2026-12-27 21:25 UTC, commit 8f6a7ee, sources 22141521fe99).
The sigma is the sample standard deviation (n - 1), and the worst sample is the one of
greatest absolute value, with its sign. The row ``sense_offset`` holds abs(mean) + 3 sigma to
at most 30 mV at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - mean (mV)
     - sigma (mV)
     - abs(mean) + 3 sigma (mV)
     - worst sample (mV)
     - limit (mV)
   * - tt
     - 40
     - 1.84
     - 4.02
     - 13.90
     - +13.75
     - at most 30
   * - ss_hot
     - 40
     - 1.80
     - 4.03
     - 13.89
     - +13.50
     - at most 30
   * - ff_cold
     - 40
     - 1.74
     - 3.96
     - 13.63
     - +13.50
     - at most 30
   * - fs_hot
     - 40
     - 1.27
     - 4.04
     - 13.37
     - +12.75
     - at most 30
   * - sf_cold
     - 40
     - 2.01
     - 4.02
     - 14.08
     - +14.25
     - at most 30

abs(mean) + 3 sigma is largest at sf_cold (14.08 mV). The histogram shows the
40 samples of that corner with the limits at -30 and +30 mV. It is drawn by
``doc/sense_offset.py``.

.. image:: sense_offset.png
   :width: 480

Decision
~~~~~~~~

VREF, the decision window and V_od are design values, which ``vestile build`` writes to
``build/spice/column.spice`` for the benches.

.. list-table::
   :header-rows: 1

   * - value
     - design value
     - source
   * - VREF, on INN
     - 1.1170 V
     - ``VREF_V`` in ``vestile/cells/column.py``, the RBL high level at ss_hot less the coupling from the neighbouring bitlines, the offset limit and V_od
   * - decision window
     - 2.5 ns
     - ``DECISION_WINDOW_S`` in ``vestile/cells/column.py``
   * - V_od
     - 13 mV
     - ``DECISION_OVERDRIVE_V`` in ``vestile/cells/column.py``

The figures below come from the run ``signoff sim signoff/col16.toml decision --corner tt,ss_hot,ff_cold,fs_hot,sf_cold --out build/characterise/decision/nominal -j 2``, made by ``make characterise``, without mismatch.
INP floats on the load of col16's heavier, odd read bitline without its amplifier. Q and QB carry
no load, SAE rises from 0 to VDD in 20 ps, and Q starts at the opposite of the value
that it must reach. The delay runs from SAE at half VDD to Q at half VDD for an input of
30 mV + V_od (43 mV). V_od is the least input that brings Q to its full level
(0.9 or 0.1 VDD) within the decision window.

.. list-table::
   :header-rows: 1

   * - corner
     - delay, Q rising (ps)
     - delay, Q falling (ps)
     - V_od, Q rising (mV)
     - V_od, Q falling (mV)
   * - tt
     - 1200
     - 1520
     - 7.0
     - 4.5
   * - ss_hot
     - 1463
     - 1887
     - 8.5
     - 13.0
   * - ff_cold
     - 990
     - 1255
     - 6.5
     - 3.0
   * - fs_hot
     - 1284
     - 1716
     - 3.5
     - 4.5
   * - sf_cold
     - 1248
     - 1571
     - 11.5
     - 7.5

Input capacitance
~~~~~~~~~~~~~~~~~

The capacitance on INP is measured in the same run with a charge step on INP, read 3 ns later,
less the bitline's load (61.4 fF, ``RBL_CAP_F`` in ``vestile/cells/column.py``), once with SAE
high after a decision and once with SAE low. With SAE low the hold capacitor and the input
device settle behind the input switch within the 3 ns, so the figure is the whole load that
a read bitline carries while it falls.

.. list-table::
   :header-rows: 1

   * - corner
     - SAE high (fF)
     - SAE low (fF)
   * - tt
     - 5.39
     - 43.66
   * - ss_hot
     - 5.57
     - 43.59
   * - ff_cold
     - 5.22
     - 43.80
   * - fs_hot
     - 6.88
     - 43.61
   * - sf_cold
     - 5.45
     - 43.71

Column timing
-------------

You read a row in three steps. PCHB is low between accesses and holds every read bitline (RBL) at
VDD. PCHB rises to release the bitlines, and then RWL of the row rises. A cell that holds 0
discharges its RBL, and a cell that holds 1 leaves it high. SAE rises ``t_sae`` after RWL
reaches half its level, each sense amplifier compares its RBL with VREF, and Q goes high when
RBL is above VREF, so a stored 1 reads as 1. Q is held until SAE rises again. SAE, RWL and PCHB
fall together at the end of the decision window, and PCHB may rise for the next read only the
precharge time after SAE falls. A read of 0 leaves each amplifier's held input node low, and when
SAE falls the node rejoins RBL and pulls it down.

A write drives the whole row. You raise WE and set D at least the setup time before WWL of the
row rises, hold WWL high for ``t_wp``, and keep D and WE for the hold time after WWL falls. PCHB
must not rise until the write recovery time after WE falls, because a read bitline released while
its write bitline is still rising takes that rise through their coupling.

The timing is set by the design values below, which ``vestile build`` writes to
``build/spice/column.spice`` for the benches. Each is defined in ``vestile/cells/column.py``.

.. list-table::
   :header-rows: 1

   * - value
     - design value
     - name in column.py
   * - VREF, on INN
     - 1.1170 V
     - ``VREF_V``
   * - fall of a high RBL whose neighbouring bitlines all fall, in the VREF budget
     - 28.0 mV
     - ``RBL_COUPLING_V``
   * - V_od, decision overdrive
     - 13 mV
     - ``DECISION_OVERDRIVE_V``
   * - decision window
     - 2.5 ns
     - ``DECISION_WINDOW_S``
   * - t_sae, RWL at half its level to SAE at half VDD, set at fs_hot
     - 1.64 ns
     - ``T_SAE_S``, ``T_SAE_CORNER``
   * - swing margin, the weak read's further fall at t_sae beyond VREF less 30 mV and V_od
     - 0.2 of the read swing, 25.2 mV
     - ``SAE_SWING_MARGIN``
   * - RWL level of the weak cell
     - 0.9224 V
     - ``WEAK_RWL_V``
   * - read current that the weak cell stands for, mean - 6 sigma at fs_hot
     - 10.22 uA
     - ``WEAK_READ_CURRENT_A``
   * - precharge time, SAE at half VDD falling to PCHB at half VDD rising, PCHB falling with SAE
     - 5.6 ns, every bit of 0xFFFF and of 0x0842 read right after 0x0000 from 5.1 ns
     - ``READ_PRECHARGE_S``, ``LEAST_READ_PRECHARGE_S``
   * - t_wp, WWL pulse width
     - 0.33 ns
     - ``WRITE_PULSE_S``
   * - setup of D and WE before WWL rises
     - 1.5 ns
     - ``WRITE_SETUP_S``
   * - hold of D and WE after WWL falls
     - 0.1 ns
     - ``WRITE_HOLD_S``
   * - write recovery, WE at half VDD falling to PCHB at half VDD rising
     - 2 ns
     - ``WRITE_RECOVERY_S``

.. image:: col16/write_timing.png
   :width: 560

The write diagram is drawn from the design values by ``doc/timing.py``.

Read access
~~~~~~~~~~~

The access time runs from RWL at half its level to Q at half VDD. The access bench writes row 15,
the farthest from the amplifiers, through the write drivers with the timing above, and then reads
it four times: a 0, a 1, a 0 of a weak cell, and the word 0x0842. Q carries no load, and every
input, SAE among them, rises and falls in 50 ps. VREF comes from an
ideal voltage source and is moved 30 mV against every read, so the figures hold for any
amplifier that meets the offset limit. In the first three reads every column holds the same bit,
and columns 0 and 1 are measured, one on an even and one on the heavier, odd read bitline, each
given as the worse of reading 0 and reading 1. The word holds 1 in columns 1, 6 and 11 only, so each of these
bitlines must stay high while its neighbours fall, and the table gives the slowest of the three.
Every other Q must stay at 0. The weak cell is the cell of row 15 read with RWL at only
0.9224 V. It stands for a cell six sigma weak at fs_hot alone, so its read is
given and held to the limit at that corner only. The row ``read_access`` holds every figure in
the table to the limit.
A read that failed is given as the bench's whole window, with a note. The figures come
from the run ``signoff run signoff/col16.toml`` (signoff 1.6c, verdict OPEN, 2026-12-27 21:25 UTC, commit 8f6a7ee, sources 22141521fe99).

.. list-table::
   :header-rows: 1

   * - corner
     - even column (ns)
     - odd column (ns)
     - lone 1s of 0x0842 (ns)
     - weak cell at fs_hot (ns)
     - limit (ns)
   * - tt
     - 3.129
     - 3.057
     - 2.775
     - not judged
     - at most 4
   * - ss_hot
     - 3.587
     - 3.467
     - 2.973
     - not judged
     - at most 4
   * - ff_cold
     - 2.829
     - 2.777
     - 2.602
     - not judged
     - at most 4
   * - fs_hot
     - 3.422
     - 3.295
     - 2.812
     - 3.404
     - at most 4
   * - sf_cold
     - 3.304
     - 3.235
     - 2.831
     - not judged
     - at most 4

Margins at t_sae
~~~~~~~~~~~~~~~~

The margin of a read is the distance of RBL beyond VREF, moved 30 mV against the read, at the
instant SAE starts to rise (5 % of VDD). It must exceed V_od (13 mV),
so that an amplifier at the offset limit still resolves within its decision window. Each margin is the
lesser of the even and odd column, that of the lone 1s the least of columns 1, 6 and 11, and the
swing is the fall of the odd RBL from its precharged level at the same instant in the read of 0.
The figures come from the same run ``signoff run signoff/col16.toml`` (signoff 1.6c, verdict OPEN, 2026-12-27 21:25 UTC, commit 8f6a7ee, sources 22141521fe99), with Q unloaded, 50 ps edges and
VREF from an ideal source.

.. list-table::
   :header-rows: 1

   * - corner
     - read of 0 (mV)
     - read of 1 (mV)
     - lone 1s of 0x0842 (mV)
     - weak cell at fs_hot (mV)
     - swing, odd read of 0 (mV)
     - margin limit (mV)
   * - tt
     - 979.6
     - 66.9
     - 41.2
     - not judged
     - 1111.6
     - more than 13
   * - ss_hot
     - 589.0
     - 68.3
     - 50.4
     - not judged
     - 724.0
     - more than 13
   * - ff_cold
     - 1072.1
     - 66.4
     - 38.1
     - not judged
     - 1202.7
     - more than 13
   * - fs_hot
     - 503.6
     - 67.1
     - 51.9
     - 33.5
     - 631.4
     - more than 13
   * - sf_cold
     - 1073.6
     - 75.8
     - 53.2
     - not judged
     - 1218.0
     - more than 13

The read diagram shows the odd column at fs_hot in the same run, the read of 0 of a nominal
cell over the read of 0 of the weak cell, with time taken from RWL at half its level in each
read. It is drawn by ``doc/timing.py`` from the waveforms that the access bench saves.

.. image:: col16/read_timing.png
   :width: 560

Read after read
~~~~~~~~~~~~~~~

The read-after-read bench writes 0 into rows 0 to 14 and a word into row 15, one row at a time,
and reads row 0. SAE, RWL and PCHB fall together at the end of the decision window, and PCHB rises
the precharge time (5.6 ns) later to read row 15 while rows 0 to 14
leak its RBL down. VREF stands 30 mV above its design value
in both reads, against each read of 1. Row 15 holds 0xFFFF, so that every bitline stays high
together (row ``read_after_read``), or 0x0842, whose lone 1s in columns 1, 6 and 11 must hold
their bitlines up while every other bitline falls (row ``read_after_read_lone``). For each word
the table gives the slowest access of a 1, the least margin of a 1 at the instant SAE starts to
rise, and the largest fall of an RBL below VDD as PCHB rises, negative where every RBL stands above
VDD. Both rows hold the access to the limit. A wrong bit in either read is noted, and the access is
then given as the window. The figures come from the same run ``signoff run signoff/col16.toml`` (signoff 1.6c, verdict OPEN, 2026-12-27 21:25 UTC, commit 8f6a7ee, sources 22141521fe99).

.. list-table::
   :header-rows: 1

   * - corner
     - access of 0xFFFF (ns)
     - margin of 0xFFFF (mV)
     - RBL below VDD, 0xFFFF (mV)
     - access of 0x0842 (ns)
     - margin of 0x0842 (mV)
     - RBL below VDD, 0x0842 (mV)
     - limit (ns)
   * - tt
     - 2.695
     - 64.2
     - -9.6
     - 2.778
     - 40.1
     - -9.7
     - at most 4
   * - ss_hot
     - 2.921
     - 67.0
     - -9.9
     - 2.967
     - 50.0
     - -9.9
     - at most 4
   * - ff_cold
     - 2.501
     - 66.3
     - -9.0
     - 2.589
     - 40.1
     - -9.0
     - at most 4
   * - fs_hot
     - 2.767
     - 68.7
     - -10.6
     - 2.799
     - 54.2
     - -10.6
     - at most 4
   * - sf_cold
     - 2.804
     - 44.6
     - 8.0
     - 3.060
     - 23.5
     - 8.0
     - at most 4

The least precharge time, 5.1 ns, is the least at which every bit
of both words, each read right after 0x0000, was right at all five corners in runs of this bench
(``vestile/cells/column.py`` names them); the design value adds 0.5 ns to it.
