# vestile

vestile is a Python library and command-line tool that draws SKY130 layouts with gdstk and builds an 8T SRAM column from them. Every cell is drawn by its own generator from the kit's `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` devices. For each cell the build writes a GDS, a SPICE subcircuit and a JSON manifest, and the column is then signed off after extraction by the machine's `signoff` command.

## Getting started

vestile needs Python 3.11 or later, the machine's `signoff` command on your PATH, and the SKY130 kit under `$PDK_ROOT` (so that `$PDK_ROOT/sky130A` exists). On a fresh clone, two commands are enough:

```
make signoff
make test
```

`make signoff` creates the virtual environment in `.venv`, builds every cell into `build/` and runs `signoff run signoff/col16.toml` with at most five jobs, because one simulation of the extracted col16 takes 3.8 GB. `make test` builds, runs the layout check on every built cell and runs the tests with pytest. The tests also check that the implants enclose every diffusion and tap of the column's cells by 0.125 um (psd.5a and nsd.5a), a rule that the kit's KLayout deck, which `signoff` runs, does not check. Set `VENV` to keep the virtual environment in another folder.

Only a last line of `SIGNOFF PASS` from `signoff` means the column is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and the run still counts as open work.

## Commands

| command | what it does |
|---|---|
| `vestile cell bitcell8t -o build/bc8t.gds` | draws one cell and writes `build/bc8t.gds`, `build/bc8t.spice` and `build/bc8t.json` |
| `vestile cell bitcell8t` | draws one cell into `build/gds/bitcell8t.gds`, `build/spice/bitcell8t.spice` and `build/manifest/bitcell8t.json` |
| `vestile build` | draws every cell and every primitive example into `build/gds`, `build/spice` and `build/manifest` (`--root DIR` writes elsewhere) |
| `vestile pair --kind diffpair --w 2 --l 0.5 --nf 4 --pattern ABBA --dummies 1 --ring ptap -o build/sa_pair.gds` | draws a matched pair with its dummies and guard ring |
| `vestile mirror --ratio 1:2 --pattern ABAB --dummies 1` | draws a current mirror into `build/` |
| `vestile array bitcell8t --rows 16 --cols 16 --sense latch -o build/col16.gds` | draws the column: the bitcells tiled in mirrored rows, a write driver above and a precharge and a sense amplifier below every column, routed and labelled (see `doc/col16.rst`) |
| `vestile check sa_pair` | proves from the GDS that every gate belongs to a device of the manifest, that matched devices share a centroid and that every ring is closed |
| `vestile check --all` | the same for every manifest in `build/manifest` |
| `vestile datasheet` | writes `doc/datasheet.rst` from the last `signoff run signoff/col16.toml` and the runs of `make characterise` |

Every drawing command prints one line for every file that it writes, and the output name must end in `.gds`. The folder given with `-o` must already exist, except `build/`, which is created.

Each file is written to a temporary name in its folder and moved into place once all files of the run are ready. An unknown cell, a missing or read-only folder, a missing kit, an input the generator refuses (an odd `nf`, a pattern that cannot place the units, a finger under 0.42 um) or a failing generator ends the command with a one-line `vestile: error:` message and a non-zero exit, and nothing is written. Add `--traceback` before the command (`vestile --traceback cell bitcell8t`) to see where a generator failed.

`vestile check` prints one line for every proof, with the gate and device counts, centroids, drain areas and ring boxes it found, and ends in `PASS` or `FAIL`. Nets are traced from diffusion and poly up to metal 4 and are named only by the labels of the top cell, so an internal net of the manifest must land on exactly one unlabelled net. The manifest of an array lists every device of every placed instance, and a manifest that lists no devices fails, so that no cell passes by having nothing to prove. A file it cannot read, a missing layer, a gate that belongs to no device of the manifest or a device without a gate is also a failure with its reason.

## Make targets

| target | what it does |
|---|---|
| `make venv` | creates `.venv` and installs vestile with its test tools, once |
| `make build` | runs `vestile build` |
| `make signoff` | builds, then runs `signoff run signoff/col16.toml -j 5` (fewer on a smaller machine) |
| `make crossings` | builds, runs `signoff run signoff/crossings.toml -j 2` on the bitcell and the sense amplifier at the corner crossings, and writes `doc/crossings.rst` from that run with `vestile crossings` |
| `make characterise` | builds, then runs with `signoff sim` the `leakage` and `decision` benches nominal at every corner, and the `read_current` and `writetrip` benches with 40 mismatch samples and a nominal run at every corner, into `build/characterise/BENCH/CORNER` and `build/characterise/BENCH/nominal`, which `vestile datasheet` reads |
| `make check` | builds, then runs `vestile check --all` |
| `make test` | runs `make check`, then `pytest -q tests` |
| `make clean` | removes `build/` and the Python caches, and keeps `.venv` |

## Studies

Two scripts draw a cell at other sizes into `build/study/NAME`, check and extract it with signoff, and run its benches there, so that the build and its sign-off run are left alone. Run them from the project's root after `make venv`.

| script | what it runs |
|---|---|
| `python3 benches/sizes_study.py NAME --pull-up 0.42 ...` | the write trip of `bitcell8t` at fs_hot, at the fs_cold crossing and under 40 mismatch samples |
| `.venv/bin/python benches/sense_study.py NAME pair_w=12 pair_nf=12 ...` | the offset of `sense_latch` under 40 mismatch samples, its decision bench and its small-signal load on INP at every corner, with any size of `vestile.cells.sense_latch.Sizes` given as NAME=VALUE; `--benches decision,load` leaves out the offset runs, `--decision-corners` narrows the decision and load runs, and `--at decision_window=2.5e-9` passes parameters to the decision runs. The study judges only the amplifier that it draws |

## Datasheet

`vestile datasheet` writes the text and tables of `doc/datasheet.rst`. If the leakage, decision, crossings or offset run is missing, the page says so and names the command that makes it. A missing write trip or read current run, a corner of the access bench missing from the sign-off run, and any run that is there but cannot be read, stop it with an error. The pictures are not drawn by any make target. You draw them by hand from the same sign-off run, after installing the `doc` extra (`.venv/bin/python -m pip install -e '.[test,doc]'`):

```
.venv/bin/python doc/butterfly.py
.venv/bin/python doc/sense_offset.py
```

`$PYTHON_EXE doc/col16_pictures.py` draws `doc/col16/*.png` from `build/gds/col16.gds`, the whole column and close-ups of its periphery.

`doc/butterfly.py` writes `doc/butterfly.png`, and `doc/sense_offset.py` writes `doc/sense_offset.png`, the histogram of the offset samples at the corner with the largest abs(mean) + 3 sigma. Both take `--run DIR` and `-o PATH`.

`.venv/bin/python doc/timing.py` draws `doc/col16/read_timing.png` from the access waveforms of the same run at the corner that sets `t_sae`, and `doc/col16/write_timing.png` from the design values in `vestile/cells/column.py` and takes `--run DIR` and `-o DIR` as well.

## Continuous integration

`.ci/run` installs what it needs, builds every cell from source, runs `make test`, and runs `signoff run signoff/col16.toml` and `signoff run signoff/primitives.toml` whole. It prints `signoff/pending` and the time of each stage. The run fails when the tests fail, when `signoff` exits non-zero, or when its last line is anything other than `SIGNOFF PASS` or `SIGNOFF OPEN`.

GDS, extraction output and waveforms stay in `build/` and are never committed.

## Known issues

| name | what fails |
|---|---|
| `col16:drc:bitcell8t/psd.5a` | the lone `bitcell8t` breaks psd.5a once, at (1.182, 0), where its p implant encloses the substrate tap by 0 um against 0.125 um |

The substrate tap lies on the cell's bottom edge, where the mirrored row of an array shares it, so the cell's p implant stops at that edge. `bitcell8t_open`, `bitcell8t_2x2`, `col4x2` and `col16` run the implant 0.125 um past the edge where no row follows, and meet the rule. The lone cell cannot do the same within its area limit, because signoff takes `bitcell8t.area_um2` from the drawn box. With the implant past the edge that box is 2.375 um by 3.905 um, or 9.2744 um2 (the figure that signoff gives for `bitcell8t_open`), over the 9 um2 of `bitcell_area`. A trial drawing that moved the tap 0.125 um in from the edge, with its contact still enclosed, met psd.5a but raised the read row and the cell by 0.08 um, to 9.1675 um2. The test `test_every_cell_encloses_its_diffusion_and_taps[bitcell8t]` is marked as an expected failure for this issue.
