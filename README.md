# RAPT

RAPT, the Rail Amplifier Primitive Toolkit, builds analog amplifier blocks for IHP SG13G2 from typed Python primitives. Each primitive writes its own SPICE subcircuit, its GDS (through `klayout.db` and the kit's SG13_dev PCells) and its LEF abstract, so one source gives the schematic, the layout and the abstract. Every device is `sg13_lv_nmos` or `sg13_lv_pmos` at 1.2 V, with `cap_cmim` for compensation.

The first block is `opamp_ab`, a two-stage Miller op-amp with a class-AB push-pull output. Every primitive (guard ring, current mirror, common-centroid differential pair, cascode stack, single cascode device, push-pull pair and capacitor array) is drawn as a sweep of sizes that also holds each primitive of the op-amp at its own sizes, and each cell of the sweep passes the kit's DRC, LVS (the lone rings excepted, see `signoff/pending`), extraction and the LEF check. The op-amp is sized at schematic level (`doc/sizing.rst`) and laid out as one cell that places these cells and routes them (`doc/layout.rst`). Its layout is clean in DRC and LVS, and every row of the specification is judged on its extracted netlist.

Nothing is signed off yet. Both sign-off runs end in `SIGNOFF OPEN`, which means that every item that fails is listed in `signoff/pending`, and that list holds every row, cell, bench and fault that is still missing or unmet.

## Getting started

On a fresh machine these two commands do all the set-up:

```
make          # install, build every view, check the guard rings, sign off
make test     # run the tests
```

`make` installs the Python packages that RAPT imports, writes `build/spice`, `build/gds` and `build/lef` for every primitive of the sweep and `build/blocks` for the op-amp, runs the project's own guard-ring, latch-up (LU.b) and wide-metal checks on both, and then runs `signoff run` on `signoff/primitives.toml` and `signoff/opamp_ab.toml`. `make test` builds the views that the tests read, so it can run on its own on a fresh clone.

The project needs these tools on the machine, where they are found on PATH:

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction, LEF, the specification over corners, the planted faults and the locked limits |
| KLayout and its Python module `klayout` | Drawing with the kit's PCells |
| ngspice, Magic and Netgen | Simulation, extraction and LVS, called by `signoff` |
| The IHP SG13G2 kit under `$PDK_ROOT` | Models, PCells and rule decks |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, and is not a sign-off.

## Working on a primitive

The sweep of signed-off sizes is in `rapt/sweep.py`, and `signoff/primitives.toml` lists the same cells. After a change that moves a netlist or an abstract, run `make update-views` and commit `views/`, which `signoff` compares with the rebuilt views. While you work on one bench, `signoff sim signoff/primitives.toml mirror --corner tt` prints its figures on the extracted netlists.

The locked specification is copied from the shared lock with `make lock`. CI never runs that step, and `signoff run` compares the copy with the lock.

## Working on the op-amp

The op-amp's sizes are the fields of `OpampAB` in `rapt/blocks/opamp_ab.py`. These commands help while you size it:

| Command | What it does |
|---|---|
| `signoff sim signoff/opamp_ab.toml loop --schematic` | Runs the loop bench at the nine corner points on the schematic |
| `signoff sim signoff/opamp_ab.toml loop` | The same on the netlist extracted from the layout |
| `signoff sim signoff/opamp_ab_routed.toml loop --schematic` | The same with the routing estimate beside the block in every bench (not run by CI) |
| `python3 -m rapt.cli analyse opamp_ab --corner ss --temp 125` | Prints the hand analysis of the two-stage model beside an ngspice run, and fails when the DC gain or GBW is off by more than 20 % |
| `python3 -m rapt.cli opcheck` | Prints the saturation margin of every device at the nine points, at rest and sourcing or sinking 50 uA, and fails below 50 mV (`--vdd`, `--load-ua` and the sf and fs corners for other cases) |
| `make crossings` | Runs the crossings study, the benches at 21 crossings of process, MIM corner, temperature and a supply of 1.08 to 1.32 V, on the schematic, with the routing estimate and on the extracted layout, and writes `doc/crossings_table.rst` (`doc/crossings.rst`; about 45 minutes on 5 cores, not run by CI) |
| `python3 -m rapt.cli net-caps --estimate-table build/extracted/opamp_ab.spice --out doc/routing_table.rst` | Rewrites the table of the routing estimate beside the extraction, after `signoff extract signoff/opamp_ab.toml opamp_ab` (`doc/sizing.rst`) |
| `python3 -m rapt.study.draw NETLIST CHANGE --out FILE` | Applies one single-device change of the random draws to an extracted netlist (`doc/sizing.rst`) |

`doc/datasheet.rst` gives the rows and the worst figures, `doc/benches.rst` describes the benches, `doc/sizing.rst` records the sizes and the figures at every point, `doc/layout.rst` the floorplan, the wiring and the extracted node capacitances, `doc/crossings.rst` the study beyond the nine points, `doc/decisions.rst` the places where the design leaves the plan, `doc/attempts/` the recorded attempts on a row that is out of reach, and `doc/design_review.rst` what covers each finding of the design review.

| Path | Contents |
|---|---|
| `rapt/primitives/` | The primitive dataclasses and their writers |
| `rapt/layout/` | PCell access, drawing, track routing inside the primitives and between them, and the LEF writer |
| `rapt/rules/` | The project's own layout checks: guard rings, LU.b distance and spacing beside wide metal (`doc/checks.rst`) |
| `rapt/study/` | The crossings study's table writer (`doc/crossings.rst`) and the draw's netlist edits |
| `benches/` | ngspice decks |
| `views/` | Committed SPICE and LEF views |
| `signoff/` | Sign-off configurations, the locked limits copy and `signoff/pending` |
| `tests/` | pytest suites, with inputs in `tests/cases/`, outside files in `tests/fixtures/` and, in `tests/faults/`, planted faults and, with no fault entry, patches for a random draw's single-device changes |
| `doc/` | User guide and the design review table |
