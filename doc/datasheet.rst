bitcell8t datasheet
===================

.. This file is written by ``vestile datasheet`` from a sign-off run; edit the generator, not the file.

``bitcell8t`` is an 8T cell: a 6T storage latch with a two-transistor read port (RA on RWL in series
with RD on QB), drawn under the kit's logic rules. Reading never disturbs the storage nodes. Every
figure below comes from the extracted cell (Magic, R and C) simulated by the project's benches in
the run ``signoff run signoff/col16.toml`` (signoff 1.6c, verdict OPEN, 2026-12-25 06:09 UTC, commit b522ff3, sources e023701498fb).

Size
----

The drawn bounding box, which is also the tiling pitch, is 8.9656 um2 against a limit of 9 um2.
The cell holds its own n-well tap and substrate tap. Rows are mirrored about their shared rails,
VDD at the top edge and VSS at the bottom, and the word lines WWL and RWL run across on metal 1.
WBL, WBLB and RBL run along the column on metal 2, beside a VSS and a VDD strap that join the rails
of every row pair.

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
     - 0.42 / 0.15
     - 1
   * - PU_R
     - pfet
     - 0.42 / 0.15
     - 1
   * - PD_L
     - nfet
     - 0.64 / 0.15
     - 1
   * - PD_R
     - nfet
     - 0.64 / 0.15
     - 1
   * - PG_L
     - nfet
     - 0.64 / 0.15
     - 1
   * - PG_R
     - nfet
     - 0.64 / 0.15
     - 1
   * - RA
     - nfet
     - 0.84 / 0.15
     - 2
   * - RD
     - nfet
     - 0.84 / 0.15
     - 2

The storage row is wider than the pull-ups so that the cell can be written at fs_hot, where the
pass gates are slow and the pull-ups fast. That width is what the area limit leaves room for.

Figures at each corner
----------------------

All corners are at VDD 1.2 V. tt is tt, 27 C, nominal wires. ss_hot is ss, 85 C, high R and C. ff_cold is ff, -40 C, low R and C. fs_hot is fs (slow NMOS, fast PMOS), 85 C. sf_cold is sf (fast NMOS, slow PMOS), -40 C.
Leakage is specified at tt only, so the other corners are not run.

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
     - 536
     - 529
     - 538
     - 453
     - 441
   * - Write trip, WWL voltage (V)
     - at most 0.95
     - 0.835
     - 0.848
     - 0.813
     - 0.937
     - 0.703
   * - Standby leakage (stretch) (pA)
     - at most 100
     - 7.54
     - not run
     - not run
     - not run
     - not run
   * - Data retention voltage (stretch) (V)
     - at most 0.5
     - 0.19
     - 0.2
     - 0.15
     - 0.43
     - 0.35

Leakage at every corner
-----------------------

The specification states leakage at tt only. The run
``signoff sim signoff/col16.toml leakage --corner tt,ss_hot,ff_cold,fs_hot,sf_cold`` gives it at every corner,
worse of the two stored values. At fs_hot the fast pull-ups conduct in subthreshold, so a
column of 256 cells draws about 256 times the figure below in standby.

.. list-table::
   :header-rows: 1

   * - corner
     - leakage (pA)
   * - tt
     - 7.54
   * - ss_hot
     - 43.1
   * - ff_cold
     - 0.244
   * - fs_hot
     - 3.54e+03
   * - sf_cold
     - 0.019

Butterfly curves
----------------

The hold butterflies of the same run, word lines low and bitlines at VDD, one pair of curves for
each corner. The plot is drawn by ``doc/butterfly.py``.

.. image:: butterfly.png
   :width: 480
