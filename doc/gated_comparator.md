# Gated comparator

`gated_comparator` compares the SPAD quench node on `INP` with the trip level on `INN` at each rising edge of the gate clock `CLK`. While `CLK` is low the comparator is reset and both outputs are high. After a rising edge `OUTN` falls if `INP` lies above `INN`, and otherwise `OUTP` falls, so `OUTP` high with `OUTN` low means that the node was above the trip level. A counter downstream takes the falling output before the falling clock edge.

The core is a StrongARM latch built from five signed-off cells of the library: an NMOS tail switch, the input pair, the NMOS and PMOS cross-coupled pairs and the reset row. The reset row holds four PMOS switches that precharge the latch nodes and the input pair's drains to `VDD` while `CLK` is low, and two more that short `P` to `Q` and `OUTN` to `OUTP` at the same time, so that no difference is left over from the last decision. `CLK` drives the tail and reset gates directly, and the latch nodes are the outputs. The block has no clock buffer and no output stage, so with `CLK` low no PMOS device has the supply across it.

## Pins

The pins are in the order of the `.subckt` line.

| Pin | Direction | Description |
|---|---|---|
| `INP` | input | quench node of the SPAD, 0.2 V to 1.2 V |
| `INN` | input | trip level, 0.7 V |
| `CLK` | input | gate clock, high evaluates and low resets, idle low; drives the tail and reset gates |
| `OUTP` | output | latch node, high in reset, falls when `INP` lies below `INN` |
| `OUTN` | output | latch node, high in reset, falls when `INP` lies above `INN` |
| `VDD` | supply | 1.2 V |
| `VSS` | ground | 0 V, also the substrate |

The loads on `OUTP` and `OUTN` must match within 0.1 fF (see Load mismatch below).

## Sub-cells

The topology study of `doc/sizing.md` settled the sizes (attempt `t_p10`) on schematic netlists that carry the layout's wiring allowance. It kept the precharge of `P` and `Q`, because every core without it kept a memory of earlier decisions of up to tens of millivolts, and it widened the tail, the pair and the reset switches so that the delay limit is met with the allowance and `P` and `Q` are restored within every reset. Widths are per finger, and every device is 0.35 um long.

| Role | Cell | Primitive | Device | W (um) | Fingers | Nets |
|---|---|---|---|---|---|---|
| tail switch | `tail_switch` | `DeviceArray` | nfet_01v8_lvt | 2.5 | 4 | `TAIL`, `CLK`, `VSS` |
| input pair | `diff_pair_n` | `DiffPair`, ABBA over BAAB | nfet_01v8_lvt | 2.0 | 8 a side | `INP`, `INN` to `P`, `Q` over `TAIL` |
| NMOS latch pair | `latch_pair_n` | `LatchPair` | nfet_01v8_lvt | 1.0 | 2 a side | `OUTN`, `OUTP` over `P`, `Q` |
| PMOS latch pair | `latch_pair_p` | `LatchPair` | pfet_01v8_lvt | 0.42 | 2 a side | `OUTN`, `OUTP` from `VDD` |
| reset row | `reset_switches` | `DeviceArray` | pfet_01v8_lvt | 0.63 | 1 each | RP, RQ, RN, RO from `VDD` to `P`, `Q`, `OUTN`, `OUTP`, EPQ from `P` to `Q`, EOUT from `OUTN` to `OUTP`, gates on `CLK` |

## Layout

![gated_comparator](pictures/gated_comparator.png)

The picture is made from the built GDS by KLayout with `make pictures` (`scripts/layout_png.py`), as are those of the other cells.

The layout of `gated_comparator` is drawn by `src/rastel/blocks/gated_comparator.py` from the same sub-cells as its schematic. `make build` writes `build/tcl/gated_comparator.tcl` after every sub-cell is built, and Magic saves `build/mag/gated_comparator.mag` and `build/gds/gated_comparator.gds`. The five sub-cells are placed with `getcell` from `build/mag`. The block's `.mag` holds them as cells, and its GDS holds their structures beside its own, which lets sign-off read the GDS alone. The top cell itself holds only the routes, their via stacks and the port labels.

### Floorplan

From the bottom up the block holds `tail_switch`, `diff_pair_n`, `latch_pair_n`, `latch_pair_p` and `reset_switches`, each in its own ring, with 1.5 um between their outlines (over the 1.27 um n-well spacing of the two PMOS cells). Every sub-cell is drawn symmetric about its own centre and is centred on the vertical axis x = 0, which passes through the input pair's centroid. The placed origins are therefore mirror images about the axis. The block's size is given under Sign-off.

The finger order of `reset_switches` is RP, EPQ, RQ, RN, EOUT, RO. With one finger each, RQ and RO start on their drains, the row ends on `VDD`, RQ and RN share their `VDD` source, and each node meets its partner drain to drain across its equalising switch (EPQ between `P` and `Q`, EOUT between `OUTN` and `OUTP`). `DeviceArray` finds these two pairs and orders the diffusion tracks below the row as `VDD`, `OUTN`, `P`, `Q`, `OUTP`, `VDD` from the row down, which reads the same from both ends with the partners swapped. The row itself is not its own mirror image (`P` and `Q` lie in its left half), so the sub-cell is balanced by the local mirror about each equalising switch and not by the block's axis.

The outer column of every end dummy is tied by li to the dummy's own gate, on the body net, in every cell of the library. No dummy therefore has both terminals on a signal net. Magic's extraction gave such a dummy the whole diffusion of its net as its source area, besides the areas it gave every other device on the net, so that `P`, `Q` and `TAIL` carried twice their diffusion (3.36 um² against 1.69 um² drawn on `P`).

### Routes

Routes run on metal2 spines and metal3 stubs, and `CLK` on one metal3 trunk. The spines are vertical, 0.28 um wide, in six columns on each side at a pitch of 0.7 um, beyond the via columns of the widest sub-cell. A sub-cell's metal2 track is carried out past its ring to a via column 0.5 um outside the ring on each side where the track leaves the cell, lifted to metal3 there, and taken by a horizontal stub to its spine. Each column holds one net on the left and its partner or itself on the right.

| Column, from the sub-cells outwards | Left | Right |
|---|---|---|
| 1 | `P` | `Q` |
| 2 | `OUTN` | `OUTP` |
| 3 | `TAIL` | `TAIL` |
| 4 | `INP` | `INN` |
| 5 | `VSS` | `VSS` |
| 6 | `VDD` | `VDD` |

Partner nets (`P` and `Q`, `OUTP` and `OUTN`, `INP` and `INN`) are drawn as mirror images wherever the sub-cells allow it. Where both partners leave one sub-cell (the input pair, both latch pairs and the reset switches), each track jogs the same length on metal2 to the middle of the two, so both stubs run on one line. The two spines of a pair span the union of their taps, where the shorter one carries a dummy length. Each pair has equal drawn lengths and equal numbers of crossings.

In the reset switches both pairs have the same middle, 0.4 um between `P` and `Q` and 1.2 um between `OUTN` and `OUTP`. `P` and `Q` meet on the middle line, and `OUTN` and `OUTP` leave one stub pitch (0.63 um) above and below it, each on its own track's side, so `OUTN` is above `P` on the left and `OUTP` below `Q` on the right. The stubs on the two sides are therefore mirror images turned upside down about the middle line, and the spines of `P` and `Q` reach past both outer stubs, so that each is crossed by one of them.

`CLK` runs on one metal3 trunk, 0.33 um wide, on the axis over the sub-cells, from the block's bottom edge up to the `CLK` track of the reset switches. It is lifted to the trunk from the gate track of the tail switch and from that of the reset switches at the axis, where both tracks pass. It needs no spine, and every pair of partners crosses it alike. Until 2026-12-21 the clock had a spine on each side, stubs to the tail switch and a metal3 bar above the reset switches, which gave `CLK` 20.5 fF of wiring against 10.0 fF on the trunk.

`VSS` joins the p-tap rings of the tail switch, the input pair and the NMOS latch pair, each on both sides, at the height of the ring farthest from the sub-cell's other stubs and clear of the ring's own vias. `VDD` joins the n-tap ring and both source tracks of the PMOS latch pair in the same way. The n-tap ring of the reset switches is tapped at the middle of its top side and strapped up on metal2 to a metal3 bar between the two `VDD` spines, 1.76 um above the sub-cell's outline, because a stub on its sides would lie closer to one partner than to the other.

Every via of the routes is drawn by `via_stack` in `src/rastel/layout.py`, which joins any two of metal1, metal2 and metal3 and refuses one metal to itself or any other layer. Its rule values come from the kit's Magic technology file (`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`).

| Rule | Value |
|---|---|
| via1 with its border (via.1a + 2 via.4a) | 0.26 um |
| metal1 and metal2 past via1 on one axis (via.5a, met2.5) | 0.03 um |
| via2 with its border (via2.1a + 2 via2.4) | 0.28 um |
| metal2 past via2 on one axis (via2.4a) | 0.045 um |
| metal3 past via2 on every side (met3.4) | 0.025 um |
| least area of metal1, metal2, metal3 (met1.6, met2.6, met3.6) | 0.083, 0.0676, 0.24 um² |
| metal3 width and spacing (met3.1, met3.2) | 0.3 um |

A stub is 0.33 um high, and two stubs of different nets on one side of one sub-cell need 0.63 um between their centre lines. The drawing code refuses a floorplan that breaks this before anything is written.

### Ports

The ports are labels in the top cell, numbered in the order of the `.subckt` line, on the metal2 spines' ends and, for `CLK`, on the trunk's end.

| Port | Number | Place |
|---|---|---|
| `INP` | 1 | bottom, left spine of column 4 |
| `INN` | 2 | bottom, right spine of column 4 |
| `CLK` | 3 | bottom, on the axis, metal3 |
| `OUTP` | 4 | top, right spine of column 2 |
| `OUTN` | 5 | top, left spine of column 2 |
| `VDD` | 6 | top, left spine of column 6 |
| `VSS` | 7 | bottom, left spine of column 5 |

## Sign-off

`signoff run signoff/gated_comparator.toml`, run whole on 2026-12-21 after `make build` on the sources of the change that settled attempt `t_p10`, passed drc, lvs and pex for all 22 items (the 21 library cells and `gated_comparator`), the rebuilt views and both faults, and ended `SIGNOFF OPEN` with the delay and energy rows on the pending list. The block's bounding box, the figure of the stretch row `area`, is 1071.3 um², on the first floorplan of five sub-cells each in its own ring. Every bench ran on the netlist that sign-off extracts from the layout, at all six corners, with the offset bench's 40 mismatch samples at each and its six histories in the runs without mismatch. The figures are those of `build/signoff/gated_comparator/spec`, and the schematic column is the topology study's record of `t_p10`, whose netlist carries the wiring allowance (`build/study/t_p10.json`).

| Row | Limit | Extracted | Schematic with the allowance | Status after extraction |
|---|---|---|---|---|
| `offset_sigma` | 10 mV | 3.17 mV to 3.49 mV | 2.64 mV (ss -40 C), 2.72 mV (ff 85 C) | met |
| `offset_systematic` | ±2 mV | 0.125 mV at every corner, after every history | ±0.125 mV | met |
| `noise_sigma` | 1 mV | 0.172 mV to 0.375 mV | 0.416 mV (tt 85 C), 0.357 mV (ff 85 C) | met |
| `decision_delay` | 600 ps | 404 ps (ff -40 C) to 759 ps (ss -40 C) | 310 ps to 570 ps | missed at ss |
| `energy` | 100 fJ | 188 fJ to 229 fJ (ff 85 C) | 154 fJ to 190 fJ | missed |
| `standby_current` | 50 nA | 7.28 nA to 11.74 nA | 8.88 nA (ff 85 C) | met |
| `gate_errors` | 0 | 0 at every corner | not run | met |
| `kickback` (stretch) | none | 339 mV to 396 mV | 357 mV (tt -40 C) | measured |
| `standby_current_high` (stretch) | none | 0.013 nA to 1517 nA | | measured |

| Corner | Delay (ps) | Settled (ps) | Energy (fJ) | Offset sigma (mV) | Noise sigma (mV) | Standby (nA) |
|---|---|---|---|---|---|---|
| tt -40 C | 536 | 767 | 195 | 3.21 | 0.172 | 7.58 |
| tt 85 C | 525 | 828 | 220 | 3.42 | 0.359 | 11.40 |
| ss -40 C | 759 | 1062 | 188 | 3.17 | 0.207 | 7.83 |
| ss 85 C | 650 | 1003 | 211 | 3.35 | 0.300 | 11.74 |
| ff -40 C | 404 | 593 | 200 | 3.23 | 0.243 | 7.28 |
| ff 85 C | 436 | 706 | 229 | 3.49 | 0.375 | 11.11 |

The delay and energy rows stay on the pending list with these figures. On this floorplan the block's wiring adds 13.2 fF to 13.7 fF on each of `P`, `Q`, `OUTP` and `OUTN` (Extracted capacitance below) against the 4 fF of the allowance, and the delay at ss and the settling at ss follow it: the losing output is below 0.12 V only 1062 ps after the edge at ss -40 C and 1003 ps at ss 85 C, against the 1000 ps that leaves a counter 1 ns. The compact floorplan is drawn to bring the wiring within the allowance. The energy row is out of reach with the allowance as well (`doc/sizing.md`).

The previous core (attempt a7, tail 6 um and pair 8 um a side, reset switches of 0.42 um) gave 556 ps to 1341 ps and 132 fJ to 168 fJ on this floorplan after extraction (`build/checks/extracted/resize`, 2026-12-21), with offset sigma 4.80 mV to 4.92 mV, noise 0.231 mV to 0.402 mV and standby 4.34 nA to 6.95 nA.

### What the layout's wiring cost and what was done about it

This section records the redrawing of the first layout, measured with the core of attempt a7. The first layout (commit 930694e) carried 18 fF to 19 fF of wiring on each matched net and 20.5 fF on `CLK`. On it, decisions at ss did not end within the evaluation, so `offset_sigma` and `noise_sigma` had no value at some corners, the decision bench none at three, and the narrowed-latch fault could not be judged. The waveforms of the decision bench showed a second cause: the four reset switches, at 0.42 um each, did not charge the losing output back within the 2 ns of reset (80 mV short at ss -40 C), so each decision started leaning toward the one before it. The changes below were made in turn and measured with the decision bench on the extracted netlist. The first row used the extracted netlist of 930694e with the gates of the two off dummies between the partners moved to `CLK`, which is what the equalising switches are.

| Step | Delay ss -40 C / ss 85 C / tt -40 C / ff 85 C (ps) | Energy at the same corners (fJ) | Run |
|---|---|---|---|
| layout of 930694e | none / none / 1562 / 1257 | none / none / 149 / 189 | `/tmp/exp/base`, not kept |
| equalising switches EPQ and EOUT | 1984 / 1379 / 1285 / 816 | 130 / 157 / 157 / 186 | `/tmp/exp/eq`, not kept |
| sub-cell wiring redrawn (`doc/primitives.md`) | 1764 / 1212 / 1112 / 711 | 128 / 154 / 149 / 172 | `/tmp/exp/merged`, not kept |
| `CLK` trunk and tied end columns | 1651 / 1123 / 1040 / 669 | 109 / 132 / 127 / 149 | `build/checks/extracted/tie` |
| tail 6 um and pair 8 um a side (a7) | 1341 / 906 / 856 / 556 | 132 / 151 / 143 / 168 | `build/checks/extracted/resize` |

On the layout with the `CLK` trunk and tied end columns, every bench gave a value except the noise bench at ss -40 C, where 5 of 400 decisions ended with the outputs under 1 mV apart (4 are allowed), and at ss 85 C, where the input's gain reached only 90 within 1.5 ns. Trials on that extracted netlist with the devices' widths scaled in the netlist, not redrawn, gave 1500 ps at ss -40 C with the tail at 6 um, 1479 ps with the pair at 8 um a side and 1307 ps with both, for 13 fJ to 17 fJ more at ff 85 C, while doubling either latch pair's width gave no faster decision. The tail and pair were therefore widened (attempt a7 in `doc/sizing.md`). That cost 19 fJ at ff 85 C, which moves the missed energy row further from its limit, and was chosen because a comparator that cannot settle a decision within the evaluation at ss fails its function and not only its delay figure. The noise bench's referral runs were also lengthened to 1.85 ns after the edge (`doc/noise.md`).

The sub-cells now give their matched nets the capacitances below, each extracted alone with `signoff extract signoff/gated_comparator.toml CELL` on 2026-12-21, in fF (totals, and the coupling between partners), against the first drawing. `diff_pair_n` is given at the present 1.0 um fingers in the block figures below and at 0.75 um here.

| Cell | Nets | Total, first drawing | Total, now | Partners, first drawing | Partners, now |
|---|---|---|---|---|---|
| `diff_pair_n` | `DA`, `DB` | 8.02 | 4.68 | 2.45 | 0.52 |
| `diff_pair_n` | `GA`, `GB` | 8.14 | 5.59 | 3.63 | 1.16 |
| `latch_pair_n` | `DA`, `DB` | 6.35 | 3.44 | 1.67 | 0.42 |
| `latch_pair_n` | `SA`, `SB` | 3.73 | 1.10 | 0.48 | 0.13 |
| `latch_pair_p` | `DA`, `DB` | 6.02 | 3.26 | 1.61 | 0.36 |
| `reset_switches` | `P`, `Q` | 2.26 | 2.14 | 0.90 | 0.87 |
| `reset_switches` | `OUTN`, `OUTP` | 2.26 | 2.14 | 0.29 | 0.25 |

Partners within a cell differ by at most 0.011 fF. The reset switches changed least. The block's stubs of `P` and `Q` meet on the line between their tracks, with `OUTN` and `OUTP` one stub pitch beyond it, so `P` and `Q` must lie on adjacent tracks, and `P` and `Q` lie in the left half of the row, so tracks only as long as each node needs would not be of one length. Their tracks therefore still run across the whole row, and redrawing that fan-out is the next step for these nets.

## Load mismatch

The offset bench was run on the extracted comparator with 0.1 fF added to `OUTP`, then to `OUTN` (`loadp` and `loadn` in `benches/offset.sp`), at every corner, each offset the worst over the search from the operating point and the six histories:

    signoff sim signoff/gated_comparator.toml offset --corner tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85 --samples 0 --at loadp=0,1e-16 -j 3 --out build/checks/load_mismatch3/outp
    signoff sim signoff/gated_comparator.toml offset --corner tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85 --samples 0 --at loadn=0,1e-16 -j 3 --out build/checks/load_mismatch3/outn

on 2026-12-21, on the layout of the settled core `t_p10`, with the offset deck of that day before commit ceec908, which put a history's step input on `INP` alone instead of splitting it about `vref`. These runs were not repeated with the split input.

| Corner | Equal loads (mV) | 0.1 fF on `OUTP` (mV) | 0.1 fF on `OUTN` (mV) |
|---|---|---|---|
| tt -40 C | 0.125 | -0.125 | 0.125 |
| tt 85 C | 0.125 | -0.125 | 0.375 |
| ss -40 C | 0.125 | -0.125 | 0.125 |
| ss 85 C | 0.125 | -0.125 | 0.375 |
| ff -40 C | 0.125 | -0.125 | 0.125 |
| ff 85 C | 0.125 | -0.125 | 0.375 |

The clean offset with equal loads is within the 1.2 mV that the budget allows, and 0.1 fF on one output moves it by at most one step of the search (0.25 mV), down with the load on `OUTP` and up with it on `OUTN`, so every value stays inside ±2 mV. Every history read the same offset as the search from the operating point in these runs, except the armed history at ss -40 C with the load on `OUTP`, which read +0.125 mV against -0.125 mV. The same runs on the layout of attempt a7 (`build/checks/load_mismatch2`) gave the same values except 0.375 mV at ff -40 C with the load on `OUTN`.

## Narrowed-latch fault

`tests/faults/shrink_latch_device.patch` narrows device A of `latch_pair_n` (drain `OUTN`, source `P`) from 1 um to 0.42 um per finger, in the layout and the schematic alike. It is in the configuration as `[[fault]] shrink_latch_device` with `fails = "spec:offset_systematic"`. In CI's whole `signoff run` on a clean clone of commit ceec908 (2026-12-21) the faults check passed both faults in 81 s, and the offsets of the extracted comparator, each the worst over the search from the operating point and the six histories, were these:

| Corner | Clean (mV) | With the fault (mV) | Shift (mV) |
|---|---|---|---|
| tt -40 C | 0.125 | 3.625 | +3.50 |
| tt 85 C | 0.125 | 12.875 | +12.75 |
| ss -40 C | 0.125 | 3.375 | +3.25 |
| ss 85 C | 0.125 | 13.625 | +13.50 |
| ff -40 C | 0.125 | 3.625 | +3.50 |
| ff 85 C | 0.125 | 12.625 | +12.50 |

The whole run before that commit, whose offset deck put a history's step input on `INP` alone instead of splitting it about `vref`, gave 13.875, 14.875, 3.875 and 13.375 mV at tt 85 C, ss 85 C, ff -40 C and ff 85 C and the same values at the other two corners.

The fault takes the offset past 2 mV at every corner, so `offset_systematic` fails with it and passes without it. On the schematic with the wiring allowance the same fault moved the offset of `t_p10` by only +0.25 mV to +0.75 mV at -40 C and +6.25 mV to +7.0 mV at 85 C (`doc/sizing.md`), so the layout's wiring on `P`, `Q` and the outputs enlarges the shift. With the core of a7 on this floorplan the shift was +0.5 mV to +7.0 mV, and the schematic study at the sizes of a6 gave -3.9 mV to -6.1 mV, of the other sign. Why the sign and the size of the shift change with the wiring was not looked into here. Run alone, the faults check takes much longer than in a whole run (720 s of wall time with a7 on 2026-12-21), because it then runs the whole specification on a clean copy as well as the offset on the faulty copy.

## Extracted capacitance

`signoff extract signoff/gated_comparator.toml gated_comparator`, run on 2026-12-21, writes `build/extracted/gated_comparator.spice`, in which the nets inside the block are named in lower case (`p`, `q`, `tail`). `scripts/balance.py` reads its coupling capacitances (`Cw` lines) with the names in upper case and fails when a partner difference is over 0.1 fF. `tests/test_balance.py` builds and extracts the block and runs the script on it, so `make test` fails on such a difference. Its figures for the layout as drawn now (the settled core of attempt `t_p10`, extracted on 2026-12-21 with `signoff extract` in a scratch copy whose `build` was this checkout's) are below, in fF, partner beside partner.

| Capacitance | Left net | Right net | Difference |
|---|---|---|---|
| `P`, `Q` to `VSS` | 4.232 | 4.152 | 0.081 |
| `P`, `Q` to `CLK` | 0.324 | 0.327 | -0.003 |
| `P` to `OUTN`, `Q` to `OUTP` | 3.037 | 3.029 | 0.008 |
| `P` to `OUTP`, `Q` to `OUTN` | 0.129 | 0.152 | -0.023 |
| `P`, `Q` to `TAIL` | 2.499 | 2.494 | 0.005 |
| `P`, `Q` to `VDD` | 0.791 | 0.830 | -0.039 |
| `P` to `INP`, `Q` to `INN` | 0.645 | 0.645 | 0.000 |
| `P`, `Q` in total | 13.278 | 13.249 | 0.029 |
| `OUTN`, `OUTP` to `VSS` | 4.167 | 4.142 | 0.025 |
| `OUTN`, `OUTP` to `CLK` | 0.339 | 0.333 | 0.005 |
| `OUTN`, `OUTP` to `VDD` | 4.932 | 4.907 | 0.025 |
| `OUTN`, `OUTP` in total | 13.682 | 13.595 | 0.087 |
| `P` to `Q` | 1.580 | | |
| `OUTN` to `OUTP` | 1.055 | | |
| `CLK` in total | 10.787 | | |
| `TAIL` in total | 16.637 | | |

Every difference is within 0.1 fF, with the least margin, 0.013 fF, on the totals of `OUTN` and `OUTP`, and 0.019 fF on `P` and `Q` to `VSS`. The difference to `VSS` follows which drain of the input pair lies on the outer track of its upper band, from which the block takes `P` and `Q`. The latch pairs give the right side's drain (`OUTP`) the farther of the two gate tracks, which offsets the block's own lean towards `OUTN`. With two 0.42 um fingers to each reset switch in place of one 0.63 um finger, the reset row was no longer its own mirror image, and `P` against `Q` to `VDD` differed by 1.2 fF, so the row keeps one finger to a switch.

### Junction areas

Magic gives each extracted device its own `ad`, `as`, `pd` and `ps`. Summed over the devices of each net in the extracted block of attempt a7 (1.0 um pair fingers, 0.42 um reset switches; the sums were not taken again for `t_p10`), `P` and `Q` carry 1.798 um² and 16.76 um each, `OUTP` and `OUTN` 0.515 um² and 5.36 um each and `TAIL` 3.64 um² and 33.28 um. The drawn diffusion of `P` is four drain columns of the input pair (4 × 0.28 um × 1.0 um), the two inner source columns of `latch_pair_n` (2 × 0.28 um × 1.0 um) and one column of the reset row (0.28 um × 0.42 um), 1.798 um², which the sum matches. With the first layout, whose end dummies had both terminals on `P`, `Q` or `TAIL`, the sums were 3.358 um² on `P` and 3.208 um² on `Q` against 1.69 um² drawn, and 6.42 um² on `TAIL`: Magic gave each such dummy the whole diffusion of its net as its source area, besides the areas it gave every other device on the net. Tying the end columns to the body (Floorplan above) removed both the double count and the 0.15 um² difference between `P` and `Q`, which `scripts/balance.py` does not see because it reads only the `Cw` lines.

### The balance script

`python3 scripts/balance.py [NETLIST] [--cell CELL] [--nets A:B,...] [--compare A:B,...]` prints the capacitance of each compared net to `VSS`, to every other net and in total, then compares each net with its partner under the mirror map, which exchanges `P` with `Q`, `OUTP` with `OUTN` and `INP` with `INN` and maps every other net onto itself. So C(`P`,`OUTN`) is set against C(`Q`,`OUTP`). The netlist defaults to `build/extracted/gated_comparator.spice`, the mirror map to `P:Q,OUTP:OUTN,INP:INN` and the compared pairs to `P:Q,OUTP:OUTN`. A sub-cell is read with its own pairs, for example `--nets DA:DB,SA:SB` for `latch_pair_n`.

| Exit status | Meaning |
|---|---|
| 0 | every partner difference is at most 0.1 fF |
| 1 | a difference exceeds 0.1 fF, and each one is named on standard error |
| 2 | the netlist or an option cannot be read, and no figure is printed |

A netlist is refused when it is missing or empty, lacks its `.subckt` or `.ends`, holds a line that is not a comment, device, capacitor or resistor, holds a capacitance that is not a positive finite number, or lacks a named net. Ground is always `VSS`, so the script does not read cells whose body is `VDD` alone. Values are read as plain numbers, so a value with a SPICE scale factor is refused too: the extracted netlists of `latch_pair_p` and `reset_switches` hold `Rsubstrate untied_substrate 0 1m`, which stops the script, and those two cells were read by a throwaway script that dropped that line. This is a listed limitation of the script.

The script's reading was compared once with a hand sum. `tests/cases/balance/wires.tcl` draws two metal2 wires over the substrate, `P` of 20 um by 0.28 um and `Q` of 10 um by 0.28 um, 4.72 um apart, with a `VSS` tap, and `signoff extract` wrote `tests/fixtures/balance/wires.spice` from it on 2026-12-20. With the metal2 values of the kit's nominal extraction style (`sky130A.tech`, 17.5 aF/um² of area and 37.76 aF/um of edge), `P` should carry 0.098 fF + 1.532 fF = 1.630 fF and `Q` 0.049 fF + 0.776 fF = 0.825 fF. The script reads `P` at 1.499 fF to `VSS` plus 0.100 fF to `Q`, 1.598 fF in total, and `Q` at 0.794 fF in total, 2 % and 4 % under the hand sums, because the coupling between the wires takes part of each one's edge capacitance. `tests/test_balance.py` holds the comparison, which a factor of 2 or a wrong unit would fail.
