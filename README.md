# eggstack

eggstack sizes stacked current-reuse RF receiver cells on IHP SG13G2 with its
1.2 V devices. Its first product is the quadrature LNA-mixer-VCO (QLMV) cell for
GPS L1. The QVCO's LC tank is built from a design point to a netlist, a layout,
our own extracted netlist and sign-off. The whole cell exists as a schematic at
the start point that `eggstack hand` solves from the specification file
`specs/l1_lowif.toml`, and reaches its DC point at every corner.

## Quick start

On a fresh machine with the tools below, from a clone of this repository:

    make cell

The first make sets up build/venv with the Python packages pinned in
`pyproject.toml` and installs eggstack into it. `make cell` first builds the
tank: its netlist from `design/tank.toml`, its layout (build/gds/tank.gds), its
extraction (build/extract/tank.spice) and the tank study, the LO frequency over
VTUNE at every corner and inductance scale. It then runs

    eggstack hand specs/l1_lowif.toml

which prints the start point with its predicted figures and writes
`design/qlmv.toml`, writes the cell's netlist `cells/qlmv.spice`, and runs the DC
bench at every corner beside the prediction (`doc/dc_point.rst`).

The `eggstack` command lives in `build/venv/bin`. To type the commands as they
are written here, put it on the PATH once per shell:

    export PATH=$PWD/build/venv/bin:$PATH

The tests and sign-off run with

    make test

which runs pytest, builds the layout and the extraction, runs
`signoff run signoff/qlmv.toml`, then the checks on sign-off's figures
(`pytest -m after_signoff`), and prints `signoff/pending`, the list of what is
not met or not built yet. Sign-off runs the match, tuning, start-up,
conversion, two-tone and compression benches on the whole cell's schematic at
every corner, and the conversion bench in 10 mismatch samples. The conversion,
two-tone and compression benches start the QVCO in the wrong rotation sense, so
every phase figure shows that the cell leaves it. Until the cell has a layout,
its rows are judged on the schematic and stay open.

Three longer runs are make targets and not part of `make test`:
`make tuning-sweep` (the 25-step VTUNE sweep at every corner and inductance
scale against the tuning bench, about 3,000 core-seconds, written to
`doc/tuning_sweep.rst`), `make sense-study` (the QVCO's sense pair at
narrower widths against the rotation sense the cell settles in, about 1,500
core-seconds, written to `runs/sense_study.csv` and `doc/sense_study.rst`) and
`make study-extracted` (the tank study on our own extracted netlist).

After a signoff run, `python3 -m eggstack.spectable` and
`python3 -m eggstack.benchtable` write `doc/spec_table.rst` and
`doc/bench_figures.rst` from its figures.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the kit's PSP models (OSDI) | every simulation |
| KLayout 0.30 with the SG13_dev PCells | layout (`klayout -zz -r`) |
| Magic 8.3 | our own RC extraction |
| IHP SG13G2 open PDK under `PDK_ROOT` | models, PCells, DRC and LVS decks |
| `signoff` | sign-off of the cells against `signoff/qlmv.limits.toml` |
| Python 3.11 with the packages pinned in `pyproject.toml` | the tool itself |

`signoff` is the project's sign-off command and must be on the PATH; the project
does not ship it. Its last line is the verdict, and only `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason, so the cell is not signed off yet.

## Commands

| Command | What it does |
|---|---|
| `eggstack hand SPEC [--out FILE] [--doc FILE]` | solves the report's equations for the start point, prints it with its predicted match, LO span, DC column, gain and current at every corner, and writes `design/qlmv.toml` |
| `eggstack layout [CELL]` | builds the GDS of a cell from its design point |
| `eggstack extract [CELL]` | writes our own extracted netlist of a cell |
| `eggstack study [--extracted]` | runs the tank tuning study at every corner and inductance scale, on the schematic or on the own extracted netlist |
| `eggstack signoff` | builds what sign-off reads, runs `signoff run signoff/qlmv.toml` and returns its verdict |
| `eggstack size`, `verify`, `views` | not built yet; each exits with status 2 and names its row in `signoff/pending` |

## Layout of the repository

| Path | Contents |
|---|---|
| `eggstack/` | the Python package |
| `specs/` | specification files: targets, start-point rules and search bounds |
| `design/` | design points, one TOML file per cell |
| `cells/` | schematic netlists written from the design points |
| `models/inductor2.lib` | our lumped model of the kit's inductor2 |
| `layout/` | KLayout Python scripts that draw the cells |
| `extract/` | Magic scripts of our own extraction |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes (an overview of the cell and one document per part), the design review table |
| `tests/` | pytest; `tests/cases/` for inputs written here, `tests/fixtures/` for files from elsewhere |

Build output (GDS, extraction, raw files, logs) goes under `build/` and is never
committed.
