# vestile

vestile is a Python library and command-line tool that draws SKY130 layouts with gdstk and builds an 8T SRAM column from them. Every cell is drawn by its own generator from the kit's `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` devices. For each cell the build writes a GDS, a SPICE subcircuit and a JSON manifest, and the column is then signed off after extraction by the machine's `signoff` command.

## Getting started

vestile needs Python 3.11 or later, the machine's `signoff` command on your PATH, and the SKY130 kit under `$PDK_ROOT` (so that `$PDK_ROOT/sky130A` exists). On a fresh clone, two commands are enough:

```
make signoff
make test
```

`make signoff` creates the virtual environment in `.venv`, builds every cell into `build/` and runs `signoff run signoff/col16.toml`. `make test` runs the tests with pytest. Set `VENV` to keep the virtual environment in another folder.

Only a last line of `SIGNOFF PASS` from `signoff` means the column is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and the run still counts as open work.

## Commands

| command | what it does |
|---|---|
| `vestile cell bitcell8t -o build/bc8t.gds` | draws one cell and writes `build/bc8t.gds`, `build/bc8t.spice` and `build/bc8t.json` |
| `vestile cell bitcell8t` | draws one cell into `build/gds/bitcell8t.gds`, `build/spice/bitcell8t.spice` and `build/manifest/bitcell8t.json` |
| `vestile build` | draws every cell into `build/gds`, `build/spice` and `build/manifest` (`--root DIR` writes elsewhere) |

The command prints one line for every file that it writes. The folder given with `-o` must already exist, and the output name must end in `.gds`.

Each file is written to a temporary name in its folder and moved into place once all files of the run are ready. An unknown cell, a missing or read-only folder, a missing kit or a failing generator ends the command with a one-line `vestile: error:` message and a non-zero exit, and nothing is written. Add `--traceback` before the command (`vestile --traceback cell bitcell8t`) to see where a generator failed.

## Make targets

| target | what it does |
|---|---|
| `make venv` | creates `.venv` and installs vestile with its test tools, once |
| `make build` | runs `vestile build` |
| `make signoff` | builds, then runs `signoff run signoff/col16.toml` |
| `make test` | runs `pytest -q tests` |
| `make clean` | removes `build/` and the Python caches, and keeps `.venv` |

## Continuous integration

`.ci/run` installs what it needs, builds every cell from source, runs `make test` and runs `signoff run signoff/col16.toml` whole. It prints `signoff/pending` and the time of each stage. The run fails when the tests fail, when `signoff` exits non-zero, or when its last line is anything other than `SIGNOFF PASS` or `SIGNOFF OPEN`.

GDS, extraction output and waveforms stay in `build/` and are never committed.
