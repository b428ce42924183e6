# feltile

feltile draws matched layout primitives for SKY130 with `klayout.db` and builds the readout blocks of a duty-cycled pulse-oximeter front end from them. Every generator returns a cell with its GDS, a SPICE subcircuit with the kit's device names, and its pin data.

## Set-up and test

```
make            # .venv with the Python packages, then every GDS, netlist and pin file under build/
make check      # pytest, the layout query, signoff run on every configuration, then signoff/pending
make sizes      # sizing of the OTA and its switches at the corners; writes design/sizes.toml (outside CI)
make review-startup  # start-up under mismatch at every crossing; writes design/review/startup.csv (outside CI)
make review-coupling # wiring capacitance of the extracted OTA and front end, digital nets onto sensitive ones (outside CI)
make figures    # picture of the front end's layout for its notes, doc/frontend_layout.png (generated, committed)
```

`.ci/run` runs `make check` after installing what it uses.

## Tools

| tool | version | used for |
|---|---|---|
| Python | 3.11 | the generators and tests (numpy, scipy, klayout, spicelib, pytest from PyPI) |
| ngspice | 45 | benches |
| Magic | 8.3 | DRC and extraction, through signoff |
| netgen | 1.5 | LVS, through signoff |
| KLayout | 0.30 | the kit's DRC deck, through signoff; the Python module draws the layouts |
| xschem | 3.4 | transistor-level schematics of the blocks |
| signoff | 1.6 | the project's sign-off |
| sky130A | under `$PDK_ROOT` | the process kit |

Every named package is served under its own name, so no stand-in is used.

`signoff run signoff/NAME.toml` judges a configuration, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row, cell and planted fault of the specification not yet built or met.

## Layout

| folder | contents |
|---|---|
| `feltile/` | `tech.py` (layers and rules), `cell.py`, `primitives/`, `blocks/ota.py` and `blocks/frontend.py` (the OTA's and the front end's layouts), `library.py` (the test cells, the OTA and the front end), `query.py` (the layout query), `render.py` (layout pictures) |
| `schematics/` | SPICE schematics of the test cells and of the OTA, written apart from the layout |
| `xschem/` | the front end's xschem schematic, written by `python -m feltile.xschem` from `design/sizes.toml` and netlisted by `make` |
| `benches/` | ngspice decks |
| `views/` | committed pin and netlist views of the test cells, the OTA and the front end, held equal to the build, and the layout query's expectation (`layout.toml`, written by hand) |
| `design/sizes.toml` | OTA and switch sizes written by `make sizes`, held equal to `schematics/ota.spice` by a test |
| `design/review/` | study decks of the design review (`make review`), the start-up study over the crossings (`make review-startup`) and the coupling tables of the OTA and the front end (`make review-coupling`), all outside CI |
| `signoff/` | configurations, the locked limits and the open items |
| `tests/` | pytest, with planted faults under `tests/faults/` |
| `doc/` | design notes (primitives, sizing, OTA layout, front end, modulator) and the review table |
