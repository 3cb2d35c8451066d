# rastel

rastel draws parameterised SKY130 analog primitives (dummy-flanked device arrays, current mirrors, differential pairs, cross-coupled latch pairs, guard rings of p-tap, n-tap and deep n-well, and row groups that stack several primitives of one polarity in one shared ring) as Magic Tcl, and writes an xschem symbol and schematic for each from the same parameters. Every primitive is painted by rastel's own code inside its own tap ring, or inside the shared ring of a row group. No kit device generator or kit cell is used. The first release proves the library on a gated dynamic comparator that samples a SPAD quench node in time gates for lifetime counting.

## Getting started

On a machine that has the sky130A kit under `$PDK_ROOT` and the `signoff` command, these two commands install the tools and the package, build every view, and run the tests:

```
make setup build
make test
```

`make setup` runs `scripts/setup`, the same install step that CI runs. It installs the Debian package of each missing tool (Magic, xschem, netgen, ngspice, KLayout and make), with `sudo` when it is not run as root, then installs the package and its test dependencies with pip and makes `$HOME/.xschem`. It exits with status 1 when `signoff` or the kit is missing, because neither can be installed from here. On a machine without `make`, run `bash scripts/setup` first.

`make build` (also plain `make`) writes every cell from source into `build/`: the Tcl script (`build/tcl`), Magic's layout (`build/mag`, `build/gds`), the xschem symbol and schematic (`build/xschem`) and the netlist that xschem writes from the schematic (`build/netlist`). `make test` runs pytest and then `make build`. `rastel list` names the catalogued cells, and `rastel build CELL ... -j N` builds some of them. One build holds its build folder at a time, so a second build started into the same folder waits for the first.

## Cells of your own sizes

A team draws its own sizes without touching the catalogue. A cells file lists each cell as a table with a `name`, a `primitive` (`guard_ring`, `device_array`, `current_mirror`, `diff_pair` or `latch_pair`) and the primitive's parameters, as in `examples/cells.toml`:

```toml
# two cells of a team's own sizes, built with: rastel build --cells examples/cells.toml

[[cell]]
name = "team_pair_n"
primitive = "diff_pair"
device_type = "nfet_01v8_lvt"
w = 1.0
l = 0.5
fingers = 8
rows = 2
pattern = "ABBA"
nets = {ga = "INP", gb = "INN", da = "P", db = "Q", s = "TAIL"}

[[cell]]
name = "team_latch_p"
primitive = "latch_pair"
device_type = "pfet_01v8_lvt"
w = 2.0
l = 0.35
fingers = 4
pattern = "ABBA"
```

This command writes every view of both cells into `build/`, under the same parameter checks as the catalogued cells:

```
rastel build --cells examples/cells.toml
```

A wrong parameter, an unknown key or primitive, or a file that is not TOML stops the command with one line and status 1, before any file is written. From Python, `rastel.build(primitive, out)` writes every view of one primitive object and returns their paths. A row group, which a cells file cannot list, is made this way from primitive objects. This one stands a tail switch with its gates down under a two-row input pair in one p-tap ring, with the switch's drain and the pair's source on one net `TAIL`:

```python
import rastel

tail = rastel.DeviceArray("stage_tail", "nfet_01v8_lvt", w=2.0, l=0.5,
                          devices=[{"name": "T", "fingers": 4, "d": "TAIL", "g": "CLK", "s": "VSS"}])
pair = rastel.DiffPair("stage_pair", "nfet_01v8_lvt", w=1.0, l=0.5, fingers=8, rows=2, nets={"s": "TAIL"})
stage = rastel.RowGroup("input_stage", [tail, pair], turned=["stage_tail"])
rastel.build(stage, "build")
```

The cells can be signed off for DRC, LVS and extraction in a configuration of the team's own, such as `signoff/team_cells.toml`:

```toml
kind = "analog"
kit = "sky130"

[library]
cells = ["team_pair_n", "team_latch_p"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
```

`signoff run signoff/team_cells.toml --only drawn` runs those checks. It ends `SIGNOFF PARTIAL`, because a configuration without specification rows has nothing for the other checks to judge.

## Tools

| Tool | Use |
|---|---|
| Magic | runs the Tcl scripts with the kit's `sky130A.magicrc` and writes `.mag` and GDS |
| xschem | writes the SPICE netlist of each schematic with the kit's `xschemrc` |
| netgen, KLayout, ngspice | called by `signoff` |
| sky130A under `$PDK_ROOT` | the only process kit used |
| `signoff` | the project's sign-off, installed on the machine |

`signoff` is a tool the project needs and does not contain. `make signoff` runs `signoff run signoff/gated_comparator.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`, which CI prints after every run.

## Signed-off cells

Every cell below is a cell of `signoff/gated_comparator.toml`, and `signoff run` checks each one by itself for DRC, LVS and extraction. Their sizes, finger orders and pictures are in `doc/primitives.md`.

| Cell | Primitive | Contents |
|---|---|---|
| `guard_ring_ptap`, `guard_ring_ntap` | `GuardedDevice` | one nfet_01v8_lvt (pfet_01v8_lvt) of 2 fingers, 1/0.35 um each, in a p-tap (n-tap) ring |
| `guard_ring_dnw` | `DeviceArray`, dnw ring | two nfet_01v8_lvt of 2 fingers, 1/0.35 um each, in a p-well isolated by a deep n-well |
| `device_array_n`, `device_array_p` | `DeviceArray` | three devices of 2, 4 and 2 fingers, 1/0.35 um each, two on one source and one on its own |
| `current_mirror_n`, `current_mirror_p` | `CurrentMirror` | a 1:2 mirror of 2 fingers per unit, 1/1 um each, as B A B |
| `diff_pair_n` | `DiffPair` | nfet_01v8_lvt, 8 fingers of 3/0.35 um per side, ABBA over BAAB in two rows facing with their diffusions |
| `latch_pair_n`, `latch_pair_p` | `LatchPair` | 2 fingers per side of 1/0.35 um (NMOS) and 0.42/0.35 um (PMOS), separate sources |
| `tail_switch`, `reset_switches` | `DeviceArray` | the comparator's tail switch (7 x 2.5/0.35 um), its four reset switches and two equalising switches (0.84/0.35 um each) |
| `gated_comparator_n`, `gated_comparator_p` | `RowGroup` | the comparator's two groups: the tail switch, the input pair and the NMOS latch pair in one p-tap ring, and the reset switches and the PMOS latch pair in one n-tap ring |
| `guard_ring_ptap_w2`, `guard_ring_dnw_odd`, `device_array_n_long`, `current_mirror_n_1to4`, `current_mirror_p_1to1to2`, `diff_pair_n_single_row`, `diff_pair_p`, `latch_pair_p_w1`, `latch_pair_n_wide` | each primitive | further sizes, so that no primitive is signed off at one size only |
| `row_group_n`, `row_group_p` | `RowGroup` | `current_mirror_n_1to4`, `device_array_n` (turned) and `latch_pair_n_wide` in one p-tap ring, and `current_mirror_p_1to1to2` under `diff_pair_p` in one n-tap ring |

## The gated comparator

`gated_comparator` is a StrongARM core of `tail_switch`, `diff_pair_n`, `latch_pair_n`, `latch_pair_p` and `reset_switches`, with `CLK` on the tail and reset gates and the latch nodes as the outputs; the reset row also shorts `P` to `Q` and `OUTN` to `OUTP` while `CLK` is low. In the layout the NMOS cells stand in one row group (`gated_comparator_n`, one p-tap ring) and the PMOS cells in another (`gated_comparator_p`, one n-tap ring), each a `RowGroup` signed off alone. `src/rastel/blocks/gated_comparator.py` writes the block's xschem schematic from the two groups' symbols and its layout from their `.mag`, placed with `getcell` and joined on metal2 stubs and metal3 columns beside the rings, with `CLK` on one metal3 track along the axis. `make build` netlists it into `build/netlist/gated_comparator.spice` and writes `build/gds/gated_comparator.gds`, which passes drc, lvs and pex in sign-off. Its pins, groups, floorplan, routes, extracted capacitances and the figures of its rows after extraction are in `doc/gated_comparator.md`. Its core was settled by a topology study on schematic netlists that carry the layout's wiring allowance, and its tail and pair were widened on the extracted layout, which carries about three times that allowance (`doc/sizing.md`). After extraction every binding row is measured at all six corners, and all but energy are met; signoff's faults check catches the narrowed latch device. The testbenches are described in `doc/benches.md`, with the noise, gating and kickback benches and the behavioural SPAD in `doc/noise.md`, `doc/gating.md` and `doc/kickback.md`, the sizing study in `doc/sizing.md` and the cross-checks of each figure in `doc/cross_checks.md`. The energy row is out of reach with the wiring allowance in every topology of the study. The rows still missed are on the pending list, each with its figure.

The parameters and ports of each primitive are in `doc/primitives.md`. The project's table of the plan review's findings is `doc/design_review.rst`.

## Repository

| Path | Contents |
|---|---|
| `src/rastel/` | the package: rule values, geometry and Magic writer, xschem writer, finger rows, primitives, catalogue, command |
| `xschem/` | the generated symbols and schematics of the signed-off cells, committed and compared with a fresh build by sign-off |
| `signoff/` | the sign-off configuration, the copied limits file and the open items |
| `tests/` | pytest tests, inputs written here in `tests/cases/`, files made by other tools in `tests/fixtures/`, planted faults in `tests/faults/` |
| `examples/` | a cells file of a team's own sizes |
| `scripts/setup` | the install step of `make setup` and CI |
| `scripts/sizing.py` | runs one attempt of the sizing or topology study on its own netlist, with the wiring allowance lumped on its nodes |
| `scripts/layout_png.py` | KLayout pictures of built layouts, run by `make pictures` into `doc/pictures` |
| `scripts/balance.py` | the extracted capacitance of the comparator's matched nets, partner against partner, and the wiring of each node against its allowance, read from values with or without SPICE scale factors. It exits 1 on a difference over 0.1 fF or a node over its allowance. |
| `benches/` | the comparator's testbenches, `post.py` that reads their runs, the sizing attempts and the cross-check decks |
| `doc/` | reference manual, testbenches, sizing study, cross-checks and review table |
| `.ci/run` | CI: installs what it uses, runs `make test` and the whole sign-off, and prints `signoff/pending` |
