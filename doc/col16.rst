The column col16
================

``col16`` is a 16 by 16 array of ``bitcell8t`` with its periphery. A row is one 16-bit word. The write
drivers sit above the array, one to a column, and drive the write bitlines WBL and WBLB of their
column. Below the array each column has a precharge cell on its read bitline RBL, and a sense
amplifier. A ``sense_latch`` is two columns wide, so the amplifiers of the even columns form one row
(row A) and those of the odd columns a second row below it (row B). Every periphery cell is placed at
the x of its own column or pair of columns, so each bitline runs straight to its own circuits. The
block is 42.6 um wide and 323.18 um tall.

.. image:: col16/col16.png
   :alt: col16 whole, write drivers at the top, then the array, the precharge row and the two rows of sense amplifiers

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 36 30

   * - port
     - direction
     - function
     - pin
   * - WWL0 to WWL15, RWL0 to RWL15
     - input
     - write and read word lines, one row each
     - metal 1, left edge of the array
   * - D0 to D15
     - input
     - write data
     - metal 2, top edge
   * - WE
     - input
     - write enable of the write drivers
     - metal 1, left edge of the write driver row
   * - PCHB
     - input
     - read-bitline precharge, active low
     - metal 1, left edge of the precharge row
   * - SAE
     - input
     - sense enable of all sixteen sense amplifiers
     - metal 3 spine, bottom left
   * - VREF
     - input
     - sense reference
     - metal 3 spine, bottom right
   * - Q0 to Q15
     - output
     - read data, the sense amplifiers' Q; a stored 1 reads as 1
     - metal 3, bottom edge
   * - VDD, VSS
     - supply
     -
     - metal 3 spines, right (VDD) and left (VSS), full height

RBL0 to RBL15 are labelled on metal 2 in the top cell between the precharge row and the sense
amplifiers, so that a testbench can probe them on the extracted netlist. They are not ports. The
storage nodes of the bitcells are internal.

Floor plan
----------

From the bottom edge up:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - row
     - height (um)
     - contents
   * - channel G3
     - 2.655
     - VSS and VDD buses, the Q pins
   * - sense amplifiers B
     - 115.36
     - the amplifiers of the odd columns
   * - channel G2
     - 6.24
     - VSS, VREF, VSS, SAE and VDD buses, the crossing of the odd RBL and the even Q
   * - sense amplifiers A
     - 115.36
     - the amplifiers of the even columns
   * - channel G1
     - 5.425
     - VSS, VREF, VSS, SAE and VDD buses, the jogs of both RBL
   * - precharge
     - 2.045
     - one precharge cell a column
   * - array
     - 60.48
     - sixteen rows of 3.78 um, mirrored alternately
   * - write drivers
     - 15.615
     - one write driver a column

The supplies, SAE and VREF run up the sides of the block in metal 3 spines: SAE and VSS on the
left, VDD and VREF on the right. The buses of the channels are metal 4, and each reaches its spine
through a via3. In channels G1 and G2 a VSS bus lies on each side of VREF, so that SAE does not
couple into the reference of all sixteen amplifiers through the neighbouring bus. The metal 3 VSS
rail of every bitcell row and of the write drivers runs on to the VSS spine, and the metal 3 VDD
rails of the precharge and write driver rows run on to the VDD spine. The
bitcells' VDD and VSS metal 2 columns continue into the periphery cells, so the array's supplies are
also joined at both of its ends.

Routing under a pair of columns
-------------------------------

The amplifier's seven metal 3 lines are numbered -3 to 3 from the left, with SAE on line 0.

* The even RBL leaves the precharge cell on metal 2, jogs to line -2 in channel G1 and enters INP of
  its amplifier in row A.
* The odd RBL jogs to line 1 in G1, turns to metal 4, and runs down over amplifier A near the slot's
  left edge, where the amplifier has only its rings and supply lines. In G2 it drops onto line -2 and
  enters INP of its amplifier in row B.
* Q of amplifier A crosses to line -1 in G2, runs over amplifier B in metal 4 on the same line as
  the odd RBL above it, and leaves the block on line 0. Q of amplifier B leaves on line -2.
* INN, SAE and the input switches' VDD of each amplifier rise on lines 2, 0 and 3 to the buses of the
  channel above it, and the output latch's VSS falls on line -3 to the bus below it.
* Inside ``sense_latch`` the comparator's VDD and the VSS of its input pair, tail and latch are
  pieces of their own on line 3. Metal 4 straps on line 3 join the VDD piece to the VDD bus below the
  amplifier and the VSS piece to the VSS bus above it. Without them the comparator's VSS would reach
  the rest of VSS only through the substrate.
* In row A the VSS strap runs on down to the VDD strap, so line 3 carries a supply over the whole
  height of the amplifier. It lies between the odd RBL of its own pair and that of the next pair to
  the right, which would otherwise couple 1.5 fF to each other over the 115 um run. The odd RBL sits
  0.3 um further right than the neighbour's strap requires, to keep its own capacitance to that
  strap low.
* Where two amplifiers stand side by side, the top cell fills the gap between their n-wells and
  implants.
* Each bitcell's substrate tap lies on its bottom edge and is shared with the mirrored row beyond it,
  so the cell's p implant stops at that edge. At the two ends of the array the top cell runs the
  implant 0.125 um past the edge (psd.5a). At the bottom it also fills the 0.33 um gap between that
  implant and the precharge's, which psd.2 would need to be 0.38 um.

.. image:: col16/precharge.png
   :alt: the bottom rows of the array, the precharge row and channel G1 above the first sense amplifier

.. image:: col16/channel_g2.png
   :alt: channel G2 between the two rows of sense amplifiers

.. image:: col16/channel_g3.png
   :alt: channel G3 and the Q pins at the bottom edge

.. image:: col16/write_driver.png
   :alt: the top rows of the array and the write drivers

The pictures show the first two columns. In order they are channel G1 with the precharge row and
the bottom of the array, channel G2, channel G3 with the Q pins, and the write drivers.

The array command
-----------------

::

   vestile array bitcell8t --rows 16 --cols 16 --sense latch -o build/col16.gds

The command writes ``build/col16.gds``, ``build/col16.spice`` and ``build/col16.json``. The SPICE
is typed out from the same placement as the layout, with the subcircuits of the four cells and one
instance line for each placed cell. The manifest is the union of the placed cells' manifests, so
``vestile check`` proves the centroids and rings of every sense amplifier where it stands.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - option
     - meaning
   * - ``CELL``
     - the bitcell to tile; only ``bitcell8t`` is known
   * - ``--rows``, ``--cols``
     - 1 to 16 each (default 16)
   * - ``--sense``
     - the sense amplifier under every column; only ``latch`` is known (default)
   * - ``-o PATH.gds``
     - the GDS to write, with the SPICE and manifest beside it (default ``build/NAME.gds``)
   * - ``--name``
     - the top cell's name (default the stem of ``-o``, else ``col16`` for 16 by 16 and ``colRxC``
       otherwise)

A smaller array is drawn by the same code. With an odd column count the last slot holds only its
even column's amplifier, whose Q then runs straight down on line -2. Rows or columns outside 1 to
16, an unknown cell or sense amplifier kind, or an output name that does not end in ``.gds`` stop
the command with a one-line ``vestile: error:`` message and a non-zero exit, and nothing is written.

``vestile build`` writes ``col16`` and the 4 by 2 array ``col4x2`` with the other cells.

Sign-off
--------

``signoff/col16.toml`` holds ``precharge``, ``write_driver``, ``col4x2`` and ``col16`` as cells of
their own with DRC on the kit's full deck and Magic's full rules, LVS with sizes and extraction. The
small array shows a layout error on a cell of 4 by 2 before the whole column is checked. Neither
array is a finished tile, so density and fill are not checked. The arrays are extracted with
capacitance only, because one 10 ns transient of col16 with resistance too did not finish in 30
minutes (Design review findings, section Column layout). Two planted faults guard the layout:

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - fault
     - what the patch does
     - must fail
   * - ``rbl_short``
     - joins RBL0 to the VSS spine with a strip of metal 3 in channel G1
     - ``lvs``
   * - ``cut_spacing``
     - draws two via3 cuts 0.1 um apart on the VSS rail of the bottom array row
     - ``drc``

``vestile check col4x2`` and ``vestile check col16`` run in ``make check``.

Extracted bitline load
----------------------

The run ``signoff extract signoff/col16.toml col16`` extracts the read bitlines with capacitance
only, as configured, and ``.venv/bin/python benches/rbl_coupling.py build/extracted/col16.spice``
sums its capacitors for every column. The wiring is every capacitor in the netlist with one terminal
on the bitline and the other elsewhere, so the device junctions are not in it. The coupling is every
capacitor between the column's read node, its RBL with the held input GP of its amplifier, and the
read node of another column. The droop is the fall of a bitline that stays high when every other read
node falls to 0 V, the coupling over the wiring, the devices of sixteen cells and the precharge
(11.69 fF) and the amplifier's input load (43.41 fF), times 1.2 V.

.. list-table::
   :header-rows: 1

   * - bitline
     - wiring (fF)
     - coupling (fF)
     - droop (mV)
   * - RBL0 (even, at the edge)
     - 28.05
     - 1.14
     - 16.5
   * - RBL2 to RBL12 (even)
     - 29.78 to 29.79
     - 1.98
     - 28.0
   * - RBL14 (even)
     - 29.81
     - 1.91
     - 26.9
   * - RBL1 (odd)
     - 46.49
     - 1.91
     - 22.6
   * - RBL3 to RBL13 (odd)
     - 49.66 to 49.68
     - 1.99
     - 22.8
   * - RBL15 (odd, at the edge)
     - 49.45
     - 1.15
     - 13.2

An odd bitline carries its metal 4 run over amplifier A, which adds about 20 fF, mostly to the
supply rings and lines under it and to the strap on line 3 beside it. The sense delay must therefore
be set for an odd column, and the decision bench takes the heaviest odd bitline's load
(``RBL_CAP_F`` in ``vestile/cells/column.py``). Most of the coupling lies in the array, where the
read ports of neighbouring cells face each other across the cell edge, about 0.74 fF from each
neighbouring column. The even bitlines, with less wiring, fall furthest, and the worst droop is a
term of the VREF budget (``RBL_COUPLING_V``).
