# Test inputs

| file | what it is | made by |
|---|---|---|
| `ideal_butterfly.sp` | two tanh inverters with set trip points, whose largest squares follow from the trip points; a test of the SNM method, not a block. It writes the same curves as `butterfly.txt` and `butterfly_forced.txt`, because an ideal inverter draws no current at its input | written for the tests |
| `ideal_seevinck.sp` | the same tanh inverters with their loop closed through two series noise sources, in the control section of `seevinck_bitcell8t.sp`. Each lobe must flip within 1 mV below the step inverters' answer | written for the tests |
| `seevinck_bitcell8t.sp` | the second method for the hold SNM, which closes the loop of the extracted `bitcell8t_open` through two series noise sources (Seevinck, List and Lohstroh, IEEE JSSC 1987) and sweeps them up to the flip of each lobe. It is the bench `seevinck` of `signoff/col16.toml` | written for the tests |
| `butterfly_bitcell8t_tt.txt` | hold butterfly of the extracted `bitcell8t_open` at tt, as the butterfly bench writes it | copied from `OUT/spec/butterfly/tt/butterfly.txt` after `signoff sim signoff/col16.toml butterfly --corner tt --out OUT` |
| `butterfly_forced_bitcell8t_tt.txt` | forced-port butterfly of the extracted `bitcell8t` at tt from the same run | copied from `OUT/spec/butterfly/tt/butterfly_forced.txt` of the same run |
| `leakage_devices.sp` | standby operating point of the schematic cell that prints the drain current of every off device and the junction and GIDL currents of every device, for the leakage cross-check | written for the tests |
| `read_discharge.sp` | the cells of `benches/read_current.sp` with RBL on a capacitor charged to VDD (100 and 200 fF for the read, 10 and 20 fF for the leakage), whose C dV/dt over the first 50 mV or 10 mV must give the bench's read current and leakage | written for the tests |
| `sa_pair_source_r.spice` | the `sa_pair` schematic with 20 ohm in series with the source of A, whose offset the match bench must give as I_A R (1 + gmbs/gm) | written for the tests |
| `check_cases.py` | writes the GDS and manifest of small synthetic pairs, rings and two-instance cells, each drawn to pass or to fail one rule of `vestile check`, into `ROOT/gds` and `ROOT/manifest` (`python tests/cases/check_cases.py ROOT [NAME ...]`) | written for the tests |
| `crossings_run/` | a run folder of `signoff run signoff/crossings.toml` with made-up figures for the bitcell's rows and the `sense_offset` lines of the crossings run of this issue (`report.json`, `spec/values.csv`), and `table.rst`, the table that `vestile crossings` must write from it, checked by reading each line | written for the tests |
| `ideal_sense_latch.spice` | a behavioural `sense_latch` whose offset, hysteresis, rise and fall time constants, output swing and input capacitance are parameters, so that the offset and decision benches must return known values; a test of the benches, not a cell | written for the tests |
| `offset_ramp.sp` | the second method for the offset, which ramps INP slowly through VREF and back while SAE fires once every 40 ns, and prints the mean and half difference of the two flips. It is the bench `offset_ramp` of `signoff/col16.toml`, whose samples share their seeds with those of `offset` | written for the tests |
| `finger_vth.sp` | threshold (`@m...[vth]`) and drain current of one 0.42 by 0.15 um `nfet_01v8` finger of the read port, on in saturation, beside an idle `bitcell8t` because signoff runs only decks that place a project cell. With `--schematic --samples 40` at fs_hot its sigma must agree with the kit's mismatch model. It is the bench `finger_vth` of `signoff/col16.toml` | written for the tests |
| `read_port_shifted.sp` | the second method for the weak read cell. RA and RD as two single fingers each with the threshold of every finger raised by a DC source in series with its gate, a nominal port and a `bitcell8t` at `weak_rwl`, each held at VDD for the current and floating on `rbl_cap + input_load` for the time of the read swing, and a bisection for the equal shift that reads `weak_read_current`. It is the bench `read_port_shifted` of `signoff/col16.toml` | written for the tests |
| `access_run/` | the access and read-after-read figures of a run at the five corners (`spec/access/CORNER/post.log`, and `spec/read_after_read/CORNER/post.log` for 0xFFFF and `spec/read_after_read/CORNER_read1_word_2114/post.log` for 0x0842), for the column timing section of the datasheet. The tests change, remove or garble lines in copies of them, and compare each read after a full precharge at tt with the access bench's read of the same data | the access logs copied from `build/signoff/col16/spec/access/CORNER/post.log` after `signoff run signoff/col16.toml --only spec -j 5` on the design values of the read timing (the run at commit 9ac76ef printed the same logs), and the read-after-read logs from `build/signoff/col16/spec/read_after_read/` after `signoff run signoff/col16.toml -j 5` at commit 9ac76ef, with the precharge time of 5.6 ns |
| `write_currents.sp` | the currents of the pass gate, pull-up and opposite pass gate of `bitcell8t` at the points of the hand estimate of the shortest write pulse, the trip point of the inverter that Q drives, the pass gate's mean current over a word-line edge, and the load of Q in the extracted cell. It is the bench `write_currents` of `signoff/col16.toml` | written for the tests |
| `ideal_col16/col16.spice` | a `col16` of ideal cells and write bitlines for `benches/write_pulse.sp`. Each cell of row 15 is written by a pulse of at least `cell_tau` ln 2, and each write bitline reaches 10% of VDD 10 kohm x C x ln 10 after WE, with WBL3 and WBLB4 on capacitances of their own | written for the tests |
