Matched pairs and mirrors
=========================

vestile draws two kinds of matched primitive for SKY130. A pair is two equal devices A and B, either
a differential pair on a common source or a cross pair with a source of its own for each device. A
mirror is a diode-connected reference A and an output B that is scaled by a ratio. Both are placed
on a common centroid in one or two rows, with dummy fingers at the ends of each row and a tap ring
around the whole cell. Like every other cell, a primitive is written as a GDS, a SPICE subcircuit
and a JSON manifest.

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - command
     - what it writes
   * - ``vestile pair --kind diffpair --w 2 --l 0.5 --nf 4 --pattern ABBA --dummies 1 --ring ptap -o build/sa_pair.gds``
     - ``build/sa_pair.gds``, ``build/sa_pair.spice`` and ``build/sa_pair.json``
   * - ``vestile mirror --ratio 1:2 --pattern ABAB --dummies 1``
     - ``build/mirror_1to2.gds``, ``.spice`` and ``.json`` with the default size (A is 4 um over 8 fingers)
   * - ``vestile pair --kind cross --device pfet -o build/load.gds``
     - a cross pair of pfets named ``load`` in an ntap ring
   * - ``vestile build``
     - every cell, including the examples shown below, into ``build/gds``, ``build/spice`` and ``build/manifest``

The command prints one ``wrote`` line for every file. Without ``-o`` the files go to
``build/NAME.gds`` and beside it. The folder given with ``-o`` must already exist, except ``build/``,
which is created when it is missing. The cell name is taken from ``--name``, else from the stem of
the ``-o`` file, else it is ``diffpair``, ``crosspair`` or ``mirror_AtoB`` (such as ``mirror_1to2``).

.. list-table:: Options
   :header-rows: 1
   :widths: 14 43 43

   * - option
     - ``vestile pair``
     - ``vestile mirror``
   * - ``--kind``
     - ``diffpair`` (default) or ``cross``
     - ``nfet`` (default) or ``pfet``
   * - ``--device``
     - ``nfet`` (default) or ``pfet``
     - (set by ``--kind``)
   * - ``--ratio``
     -
     - width of A to width of B, default ``1:2``
   * - ``--w``
     - width of each device over all its fingers, default 2 um
     - width of A over all its fingers, default 4 um
   * - ``--l``
     - gate length, default 0.5 um
     - gate length, default 1 um
   * - ``--nf``
     - fingers of each device, default 4
     - fingers of A, default 8
   * - ``--pattern``
     - unit order, default ``ABBA``
     - unit order, default ``ABAB``
   * - ``--dummies``
     - dummy fingers at each row end, default 1
     - dummy fingers at each row end, default 1
   * - ``--ring``
     - ``ptap`` (default for nfet) or ``ntap`` (default for pfet)
     - ``ptap`` (default for nfet) or ``ntap`` (default for pfet)

In a mirror, B has ``w`` and ``nf`` multiplied by the ratio, so ``--ratio 1:2 --w 4 --nf 8`` gives B
8 um over 16 fingers. The same primitives can be called from Python as ``vestile.primitives.pair``,
``diff_pair`` and ``mirror`` with the same arguments. Each returns a ``Built``, which
``vestile.build.write_cell`` writes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - devices
   * - diffpair
     - ``DA DB GA GB S`` and the bulk
     - A (DA, GA, S), B (DB, GB, S)
   * - cross pair
     - ``DA DB GA GB SA SB`` and the bulk
     - A (DA, GA, SA), B (DB, GB, SB)
   * - mirror
     - ``DA DB S`` and the bulk
     - A (DA, DA, S), B (DB, DA, S)

Device terminals are listed as drain, gate and source. The bulk is ``VSS`` for nfets and ``VDD`` for
pfets, and it is also the net of the ring. In the netlist A and B are each one multi-finger device,
and every dummy finger is a device of its own (``DUMMY0``, ``DUMMY1`` and so on).

Units and patterns
------------------

A unit is two fingers of one device that share a drain in the middle, with a source on each outer
side. A device of ``nf`` fingers therefore has ``nf/2`` units, and ``nf`` must be even. Where two
neighbouring units have the same source net, they share that source diffusion. In a cross pair the
sources of A and B differ, so the row is broken into separate diffusions.

The pattern gives the order of the units, one capital letter a unit, and it is repeated until each
device has all of its units. In a mirror a letter stands for as many units as its side of the ratio,
so in a 1:2 mirror every ``B`` places two units of B.

A row that is common-centroid by itself is drawn as one row. ``ABBA`` for a pair of four fingers
each gives the single row A B B A. A pattern such as ``ABAB`` is not centred in one row, so it is
drawn as two rows, each with half of every device's units, and the second row is the first
reversed. This needs an even number of units of every device, which for a pair means that ``nf`` is
a multiple of 4.

.. figure:: primitives/sa_pair.png
   :width: 100%

   ``sa_pair``, pattern ABBA in one row (w 2 um, l 0.5 um, nf 4, one dummy at each end, ptap ring).

.. figure:: primitives/mirror_1to2.png
   :width: 100%

   ``mirror_1to2``, pattern ABAB in two rows, A B B above B B A (w 2 um, l 1 um, nf 4 for A, one
   dummy at each row end, ptap ring).

.. figure:: primitives/pmirror_1to2.png
   :width: 100%

   ``pmirror_1to2``, the same mirror drawn with pfets in an n-well and an ntap ring.

Two-finger pairs
~~~~~~~~~~~~~~~~

With ``nf`` 2 each device has a single unit, which no row can centre. The pair is then drawn as a
quad of single fingers in two rows, A B above B A, with each finger turned so that the sources of
neighbouring fingers face each other and share one diffusion. The quad takes no dummies, so you must
give ``--dummies 0``.

.. figure:: primitives/diffpair_nf2.png
   :width: 45%

   ``diffpair_nf2``, the quad (w 1 um, l 0.5 um, nf 2, no dummies, ptap ring).

Dummies and rings
-----------------

``--dummies N`` adds N dummy fingers at both ends of every row. A dummy gate is tied to the bulk
through local interconnect to the ring, and both of its diffusions are on the net of the row end
next to it (the source in the examples above), so a dummy never conducts.

The ring is a closed tap ring with its implant, contacts, local interconnect and metal 1. An nfet
cell takes a ``ptap`` ring on ``VSS`` and a pfet cell an ``ntap`` ring on ``VDD``, and any other
pairing is refused. In a pfet cell the n-well covers the ring and extends 0.18 um past it. The bulk
pin is on the metal 1 of the ring's bottom side.

Routing
-------

The fingers of each device are joined by a poly bar with one contact pad. A's pads are placed above
the row and B's below it. Each device's drains leave on the side opposite its own gate pads, so A's
drains go down and B's go up. A source leaves on the side of its own device's pads, so in a cross
pair ``SA`` goes up and ``SB`` down through wires of the same length, and a common source goes up.
Each net has its own metal 1 track on each side of a row where it is used, gate pads nearest the
row, then drains, then sources, and the contacts reach the tracks through local interconnect and
mcon. When a net has more than one track (on both sides of a row, or in two rows), the tracks are
joined by a metal 2 column at the right of the cell. The port pins are on metal 1 tracks.

In a mirror the gate of both devices is ``DA``, so the pads of A above the row and of B below it are
joined through the ``DA`` tracks and a metal 2 column, which also makes A diode-connected.

A source between two conducting fingers carries twice the current of a source at the end of a row,
where the neighbour is an off dummy. Such a shared source therefore takes two contact columns side
by side and an end source one, so that every finger sees the same drop through its contacts and
risers. With a single column everywhere, ``sa_pair`` showed a systematic offset of -0.49 mV and the
cross pair -0.67 mV in ``signoff run signoff/primitives.toml``, because in ``ABBA`` the device at the
row ends owns the lightly loaded end sources.

Matching
--------

``benches/match.sp`` measures every example after extraction with R and C and no mismatch. A pair's
figure is the input difference, at 0.7 V common mode with a 20 uA tail and both drains held at
0.6 V, that balances its drain currents. A mirror's figure is the error of its output current
against the ratio times a 10 uA reference, with the output drain held at the reference's drain
voltage. The rows hold every pair within 0.2 mV and every mirror within 0.5 % at tt, ss_hot and
ff_cold. The worst figures of ``signoff run signoff/primitives.toml`` (signoff 1.6c, verdict PASS):

.. list-table::
   :header-rows: 1

   * - example
     - worst figure
     - corner
   * - ``sa_pair``
     - -0.040 mV
     - ss_hot
   * - ``diffpair_nf2``
     - -0.00002 mV
     - ss_hot
   * - ``diffpair_nf8``
     - -0.046 mV
     - ss_hot
   * - ``crosspair``
     - -0.066 mV
     - ss_hot
   * - ``mirror_1to1``
     - -0.077 %
     - ff_cold
   * - ``mirror_1to2``
     - -0.119 %
     - ff_cold
   * - ``mirror_1to3``
     - -0.149 %
     - ff_cold
   * - ``pmirror_1to2``
     - -0.108 %
     - ff_cold

The same bench on the schematic gives zero within the solver's tolerance, and a copy of the
``sa_pair`` schematic with 20 ohm in A's source gives +0.244 mV, against I_A R (1 + gmb/gm) =
0.242 mV from the operating point (``tests/test_match.py``).

Limits and errors
-----------------

.. list-table::
   :header-rows: 1

   * - quantity
     - limit
   * - ``nf``
     - even, at least 2
   * - finger width ``w/nf``
     - at least 0.42 um (difftap.2)
   * - ``l``
     - at least 0.15 um (poly.1a)
   * - ``w``, ``l`` and ``w/nf``
     - on the 5 nm grid
   * - mirror ratio
     - two positive whole numbers, and the units of A (``nf/2``) a multiple of A's side

A bad option ends the command with a one-line ``vestile: error:`` message and a non-zero exit, and
nothing is written (not even ``build/``). For example, a pair of 6 fingers cannot be centred::

   $ vestile pair --w 3 --nf 6
   vestile: error: pattern 'ABBA' cannot place 3 units of A and 3 units of B on a common centroid; no pattern can, because A and B need an even number of units (nf a multiple of 4)

The same happens for a ratio such as ``2:0``, ``1:x`` or ``0:1``, a pattern letter other than A and
B, a ring that does not match the device and an unknown ``--kind``. A value that the option parser
refuses (an unknown choice, or a number that does not parse) exits with status 2, as does a missing
kit, and every other error exits with status 1.

Pictures
--------

The pictures come from ``.venv/bin/vestile build`` of the same commit as this guide, drawn as
in ``vestile/primitives/examples.py``, and rendered by KLayout with the kit's layer properties. You
can draw them again with::

   .venv/bin/vestile build
   $PYTHON_EXE doc/layout_pictures.py

The script reads ``build/gds`` and writes ``doc/primitives/NAME.png``. It fails with a message if a
GDS is missing.

Status
------

The examples are signed off by ``signoff run signoff/primitives.toml``. That sign-off is still open
(``vestile:primitives`` in ``signoff/pending``), so a cell drawn with these commands is not yet known
to be DRC and LVS clean.
