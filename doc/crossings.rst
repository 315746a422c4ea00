Corner crossings of bitcell8t and sense_latch
=============================================

.. This file is written by ``vestile crossings`` after ``make crossings``; edit the generator, not the file.

The five corners of the specification (tt, ss_hot, ff_cold, fs_hot and sf_cold) tie each process
to one temperature and one wire corner. A crossing is a combination that the specification's
ranges allow but that those five corners miss. Before the corners of the bitcell and the sense
amplifier count as closed, their benches are run once at every crossing, outside CI. ss_cold keeps the slow process and the
slow wires of ss_hot but turns the temperature to -40 C. ff_hot_slow_wires and ss_hot_fast_wires
pair each device speed with the opposite wires at 85 C. fs_cold and sf_hot run each skew at the
other temperature with nominal wires (in this kit, section fs slows the NMOS and speeds up the
PMOS, and sf does the reverse). tt is the reference that signoff requires. ff_hot_1v08 and
fs_hot_1v08 take the fast process and the weak-write process at 85 C down to 1.08 V with nominal
wires. They are run for the datasheet only, because the specification fixes the supply at 1.2 V.
Note that a wire corner (res and cap) selects the kit's resistor and capacitor models only. The
extracted wires of each cell are the same netlist at every corner.

Figures at each crossing
------------------------

Every figure comes from the extracted cells (Magic, R and C) simulated by the project's benches
in the run ``signoff run signoff/crossings.toml`` (signoff 1.6c, verdict PASS, 2026-12-27 20:50 UTC, commit 8f6a7ee).
You make the run and this page with ``make crossings``, which runs ``signoff run signoff/crossings.toml -j 2``
and then ``vestile crossings`` on its folder.

.. list-table::
   :header-rows: 2

   * - figure
     - limit
     - ss_cold
     - ff_hot_slow_wires
     - ss_hot_fast_wires
     - fs_cold
     - sf_hot
     - tt
     - ff_hot_1v08
     - fs_hot_1v08
   * -
     -
     - ss, -40 C, high R and C, 1.2 V
     - ff, 85 C, high R and C, 1.2 V
     - ss, 85 C, low R and C, 1.2 V
     - fs, -40 C, nominal wires, 1.2 V
     - sf, 85 C, nominal wires, 1.2 V
     - tt, 27 C, nominal wires, 1.2 V
     - ff, 85 C, nominal wires, 1.08 V
     - fs, 85 C, nominal wires, 1.08 V
   * - Hold static noise margin (mV)
     - at least 200
     - 508.86
     - 499.01
     - 519
     - 537.71
     - **452.09**
     - 513.38
     - 451.73
     - 425.7
   * - Write trip, WWL voltage (V)
     - at most 0.95
     - 0.816996
     - 0.775819
     - 0.798728
     - **0.887395**
     - 0.69188
     - 0.787648
     - 0.738368
     - 0.832279
   * - Write trip under mismatch, abs(mean) + 3 sigma of 40 samples (V)
     - at most 0.95
     - 0.879114
     - 0.83465
     - 0.859513
     - **0.946338**
     - 0.753093
     - 0.847958
     - not run
     - not run
   * - Sense amplifier input offset, abs(mean) + 3 sigma of 40 samples (mV)
     - from -30 to 30
     - 13.2337
     - 14.1878
     - 13.8948
     - 12.9828
     - **14.8981**
     - 13.9029
     - not run
     - not run
   * - Standby leakage (pA, stretch)
     - at most 100
     - 0.021
     - **369.439** (missed)
     - 16.515
     - 0.077
     - 59.786
     - 1.3
     - 329.651 (missed)
     - 736.703 (missed)
   * - Data retention voltage (V, stretch)
     - at most 0.5
     - **0.36**
     - 0.17
     - 0.16
     - 0.16
     - 0.09
     - 0.12
     - 0.17
     - 0.33

Every figure is taken from the run's ``spec/values.csv`` and given to six significant digits.
The worst value of each figure over the corners that carry a binding row is set in bold, and a
value outside its limit is marked as missed.
A row under mismatch runs only at the corners that it names, and reads not run elsewhere.
The corners ff_hot_1v08 and fs_hot_1v08 carry no binding row, so their figures are printed
for the datasheet and gate nothing.
Standby leakage and data retention voltage are stretch rows, which signoff prints but never gates on.
