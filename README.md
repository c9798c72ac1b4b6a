# abwide

abwide is a standard-cell library for IHP SG13G2 built around wide one-hot
multiplexers for cache read paths at 1.2 V. It holds rival ways to build the
16:1 one-hot select at the end of a read path (tri-state inverters with a bus
keeper, a static AND-OR mux4, a conventional domino mux8 and a split domino
mux16 with its leakage replica) and the core cells that a row of them needs.
Every cell is drawn by our own Python generator with gdstk on a 12-track
template, from rule values that are read out of the kit's KLayout DRC deck.

## Fresh machine

Two commands, run from the project's root:

    make          # builds every view, then places and routes the 16-bit slice in OpenROAD
    make test     # unit tests, then signoff run on signoff/abwide_range.toml and signoff/abwide.toml

`make` creates a Python venv in `build/venv` with gdstk and pytest, draws the
cells, has `signoff extract` write their netlists and characterises them in
ngspice at both sign-off corners, with one worker a core (`JOBS=N` sets
another count). It then writes the OpenROAD platform `build/platform/abwide`
and routes the slice of `rtl/onehot_slice.v` in two variants through
OpenROAD-flow-scripts. The machine must provide `signoff`, Magic, Netgen,
KLayout, ngspice, Icarus Verilog, Yosys and OpenROAD, `PDK_ROOT` must hold the
`ihp-sg13g2` kit and `FLOW_HOME` must point at OpenROAD-flow-scripts' `flow`
folder.
`.ci/run` installs the Debian and Python packages that it can and stops with a
message when a tool is missing.

## Sign-off

`signoff` is a tool that the project needs: it runs the kit's DRC and LVS, the
abutment, LEF and originality checks, and the logic, Liberty and arc
re-simulation, on what `make` has just built. We configure it in
`signoff/abwide.toml`, and the specification's corners are in
`signoff/abwide.limits.toml`. The domino cells are also held to the range
corners of the specification (sf, ss, ff and fs from 1.08 to 1.32 V and -40 to
125 C, with mismatch samples) by `signoff/abwide_range.toml`, because those
corners have no Liberty. Each run's last line is its verdict, and only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which CI prints. That list also holds
every cell, study figure and fault that is not built yet.

## Layout of the project

| Path | Contents |
|---|---|
| `abwide/rulegen.py` | writes `abwide/rules.py` from the kit's DRC deck and layer map (`make rules`) |
| `abwide/template.py` | row height, site, rails, tracks, well edges |
| `abwide/draw.py` | transistor strips, gate contacts and rails |
| `abwide/cells/` | one generator per cell family |
| `abwide/build.py` | writes `build/gds/NAME.gds` and `build/lef/NAME.lef` |
| `abwide/characterise.py` | Liberty from ngspice runs on the extracted netlists (`make liberty`), with `timing.py`, `stimulus.py`, `ngspice.py` and `liberty.py` |
| `abwide/specify.py` | writes the specify block of each Verilog model from the typical Liberty |
| `cells/NAME.cdl` | hand-written schematics that LVS compares against |
| `verilog/NAME.v` | Verilog models, whose specify blocks are generated |
| `lef/`, `lib/` | committed LEF and Liberty, compared with the rebuilt ones by `signoff` (`make views` refreshes them and the specify blocks) |
| `abwide/platform.py` | writes the ORFS platform `build/platform/abwide` from `flow/platform`, our views and the kit's technology LEF (`make platform`) |
| `rtl/onehot_slice.v` | the 16-bit 16:1 one-hot slice |
| `flow/platform/` | the platform's config.mk and its Tcl steps (tracks, taps, power grid, routing layers) |
| `flow/slice/` | the slice's ORFS configuration and SDC, the Yosys script and techmaps of the variants `mixed` and `split`, and `report.tcl` for its figures |
| `benches/sizing/` | sizing runs of the domino cells (`keeper.py` for abwide_dmux8_x1 and `smux16.py` for abwide_smux16_x1 and abwide_lkref on schematics, `band.py` for the size sweep of both on extracted cells over the study and range conditions, and the range grid) |
| `benches/range/` | the range benches of both domino cells (evaluation, hold with the clock stopped, precharge), run by `signoff` through `signoff/abwide_range.toml` |
| `benches/lkref/` | the bench of abwide_lkref: bias level, keeper mirror, settling and kick, run by `signoff` |
| `benches/recheck/` | second simulation of the Liberty figures that `signoff` does not simulate or cannot reach (the split cell's precharge from the clock stopped high), and `energy.py`, which holds the static cells' energy at their largest loads within 5 % of runs that last until Y has settled; `signoff` runs both as benches |
| `benches/buskeep/` | the bus keeper's hold and overdrive benches on a 16-input bus, run by `signoff` |
| `benches/cells/` | `compare.py`, which writes the table of every cell beside its nearest kit cell from both typical Liberty files |
| `benches/history/` | `clock_high.py`: a domino cell's CK to Y fall against the time that CK was high before it fell |
| `benches/study/` | the study bench (UNA, delay, energy and FOM of the 16:1 rivals), run by `signoff` on extracted netlists, and `table.py`, which writes the study table from a run's spec values |
| `doc/` | template, characterisation, design review, budget |
| `tests/` | unit tests; `tests/cases/` holds our own inputs (the domino bench cases that `signoff` runs among them), `tests/faults/` the planted faults |

## Documents

- `doc/template.rst`: the cell template and the rules that set it.
- `doc/cells.rst`: every cell beside its nearest sg13g2_stdcell cell.
- `doc/characterisation.rst`: how the Liberty files are made and what their checks mean.
- `doc/dmux8.rst`: the conventional domino mux, its keeper sizing and its operating range.
- `doc/smux16.rst`: the split domino mux and its bias cell, with their sizes, sizing runs and operating range.
- `doc/study.rst`: the 16:1 rivals compared at equal robustness, with the kit's mux4 tree beside them.
- `doc/design_review.rst`: the findings of the plan's review and what covers them.
- `doc/slice.rst`: the routed slice, its platform and its figures.
- `doc/budget.rst`: the measured CI stage times.
