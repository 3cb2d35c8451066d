# rastel

rastel draws parameterised SKY130 analog primitives (differential pairs, cross-coupled latch pairs and guard rings so far, with current mirrors, device arrays and a deep-n-well ring to follow) as Magic Tcl, and writes an xschem symbol and schematic for each from the same parameters. Every primitive is painted by rastel's own code inside its own tap ring. No kit device generator or kit cell is used. The first release proves the library on a gated dynamic comparator that samples a SPAD quench node in time gates for lifetime counting.

## Getting started

On a fresh machine with the tools below, these two commands set up the package and build every view, then run the tests:

```
make setup build
make test
```

`make build` (also plain `make`) writes every cell from source into `build/`: the Tcl script (`build/tcl`), Magic's layout (`build/mag`, `build/gds`), the xschem symbol and schematic (`build/xschem`) and the netlist that xschem writes from the schematic (`build/netlist`). `make test` runs pytest and then `make build`. `rastel list` names the catalogued cells, and `rastel build CELL ... -j N` builds some of them.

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

| Cell | Primitive | Contents |
|---|---|---|
| `guard_ring_ptap` | `GuardedDevice`, ptap ring | one nfet_01v8_lvt of 2 fingers, 1/0.35 um each, with a dummy at each end |
| `guard_ring_ntap` | `GuardedDevice`, ntap ring | one pfet_01v8_lvt of 2 fingers, 1/0.35 um each, with a dummy at each end |
| `diff_pair_n` | `DiffPair` | nfet_01v8_lvt, 8 fingers of 0.75/0.35 um per side, ABBA over BAAB in two rows |
| `latch_pair_n` | `LatchPair` | nfet_01v8_lvt, 2 fingers of 1/0.35 um per side, separate sources |
| `latch_pair_p` | `LatchPair` | pfet_01v8_lvt, 2 fingers of 1/0.35 um per side, separate sources |

The parameters and ports of each primitive are in `doc/primitives.md`. The project's table of the plan review's findings is `doc/design_review.rst`.

## Repository

| Path | Contents |
|---|---|
| `src/rastel/` | the package: rule values, geometry and Magic writer, xschem writer, finger rows, primitives, catalogue, command |
| `xschem/` | the generated symbols and schematics of the signed-off cells, committed and compared with a fresh build by sign-off |
| `signoff/` | the sign-off configuration, the copied limits file and the open items |
| `tests/` | pytest tests, inputs written here in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | reference manual and review table |
| `.ci/run` | CI: installs what it uses, runs `make test` and the whole sign-off, and prints `signoff/pending` |
