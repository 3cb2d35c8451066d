# Gated comparator

`gated_comparator` compares the SPAD quench node on `INP` with the trip level on `INN` at each rising edge of the gate clock `CLK`. While `CLK` is low the comparator is reset and both outputs are high. After a rising edge `OUTN` falls if `INP` lies above `INN`, and otherwise `OUTP` falls, so `OUTP` high with `OUTN` low means that the node was above the trip level. This holds for inputs driven from low-impedance sources. On the floating quench node the kickback of each decision moves `INP` before the latch resolves, so a node somewhat above `INN` reads as fired. The level at which the decision turns over lies above `INN`, by an amount that depends on the SPAD's junction capacitance (`cj`) and on the impedance that drives `INN`. A counter downstream takes the falling output before the falling clock edge.

The core is a StrongARM latch built from five signed-off cells of the library: an NMOS tail switch, the input pair, the NMOS and PMOS cross-coupled pairs and the reset row. The reset row holds four PMOS switches that precharge the latch nodes and the input pair's drains to `VDD` while `CLK` is low, and two more that short `P` to `Q` and `OUTN` to `OUTP` at the same time, so that no difference is left over from the last decision. `CLK` drives the tail and reset gates directly, and the latch nodes are the outputs. The block has no clock buffer and no output stage, so with `CLK` low no PMOS device has the supply across it. In the layout the five cells stand in two row groups, the NMOS cells in one p-tap ring (`gated_comparator_n`) and the PMOS cells in one n-tap ring (`gated_comparator_p`).

## Pins

The pins are in the order of the `.subckt` line.

| Pin | Direction | Description |
|---|---|---|
| `INP` | input | quench node of the SPAD, 0.2 V to 1.2 V |
| `INN` | input | trip level, 0.7 V, from a low-impedance source |
| `CLK` | input | gate clock, high evaluates and low resets, idle low; drives the tail and reset gates |
| `OUTP` | output | latch node, high in reset, falls when `INP` lies below `INN` |
| `OUTN` | output | latch node, high in reset, falls when `INP` lies above `INN` |
| `VDD` | supply | 1.2 V. The rows are specified and met at 1.2 V. No supply tolerance is specified. |
| `VSS` | ground | 0 V, also the substrate |

The loads on `OUTP` and `OUTN` must match within 0.1 fF (see Load mismatch below).

## Sub-cells

The topology study of `doc/sizing.md` settled the core (attempt `t_p10`) on schematic netlists that carry the layout's wiring allowance. It kept the precharge of `P` and `Q`, because every core without it kept a memory of earlier decisions of up to tens of millivolts. The compact floorplan below still carries about three times the allowance on the matched nodes, so the tail, the pair and the reset switches were widened again on the extracted layout until the delay and settling rows were met at ss (Sizes on the extracted layout, in `doc/sizing.md`). Widths are per finger, and every device is 0.35 um long.

| Role | Cell | Primitive | Device | W (um) | Fingers | Nets |
|---|---|---|---|---|---|---|
| tail switch | `tail_switch` | `DeviceArray` | nfet_01v8_lvt | 2.5 | 7 | `TAIL`, `CLK`, `VSS` |
| input pair | `diff_pair_n` | `DiffPair`, ABBA over BAAB | nfet_01v8_lvt | 3.0 | 8 a side | `INP`, `INN` to `P`, `Q` over `TAIL` |
| NMOS latch pair | `latch_pair_n` | `LatchPair` | nfet_01v8_lvt | 1.0 | 2 a side | `OUTN`, `OUTP` over `P`, `Q` |
| PMOS latch pair | `latch_pair_p` | `LatchPair` | pfet_01v8_lvt | 0.42 | 2 a side | `OUTN`, `OUTP` from `VDD` |
| reset row | `reset_switches` | `DeviceArray` | pfet_01v8_lvt | 0.84 | 1 each | RP, RQ, RN, RO from `VDD` to `P`, `Q`, `OUTN`, `OUTP`, EPQ from `P` to `Q`, EOUT from `OUTN` to `OUTP`, gates on `CLK` |

| Group | Ring | Members from the bottom up |
|---|---|---|
| `gated_comparator_n` | p-tap, `VSS` | `tail_switch` (turned, gates down), `diff_pair_n`, `latch_pair_n` |
| `gated_comparator_p` | n-tap, `VDD` | `reset_switches`, `latch_pair_p` |

## Layout

![gated_comparator](pictures/gated_comparator.png)

The picture is made from the built GDS by KLayout with `make pictures` (`scripts/layout_png.py`), as are those of the other cells.

The layout of `gated_comparator` is drawn by `src/rastel/blocks/gated_comparator.py` from the same sub-cells as its schematic. The two groups are `RowGroup` cells of the library (`doc/primitives.md`), each signed off alone, and the five sub-cells in them are signed off alone as well, each in its own ring. `make build` writes `build/tcl/gated_comparator.tcl` after every cell is built, and Magic saves `build/mag/gated_comparator.mag` and `build/gds/gated_comparator.gds`. The two groups are placed with `getcell` from `build/mag`, and the top cell holds only the routes between them, their via stacks and the port labels. The block's schematic holds the two group symbols, and each group's schematic holds its members' devices, named after the member (`latch_pair_n_A`).

### Floorplan

The NMOS group stands at the bottom and the PMOS group 0.5 um above it (ring to ring, over the 0.13 um from a p-tap to an n-well). Both are centred on the vertical axis x = 0, which passes through the input pair's centroid, and every member row is centred on it. In the NMOS group the tail switch stands turned, with its gates down, so that its drain track faces the input pair's lower gate band, and the NMOS latch pair stands above the pair with its diffusion tracks facing down towards it. In the PMOS group the reset row stands at the bottom with its diffusion tracks facing the NMOS group, and the PMOS latch pair above it.

The input pair's two rows face each other with their diffusions (`DiffPair` in `doc/primitives.md`): the drain tracks of both rows lie between the rows, each row's own drains nearest it, and the source line `TAIL` in the middle, which both rows' source strips reach. Each drain strip crosses at most one partner's track, and the pair turned half a turn is its own image with `P` and `Q` exchanged. The body track lies outermost in each of the pair's gate bands, between the inputs and the tail switch below and the NMOS latch above.

Inside a group, a net of two members is joined by a metal1 column beside the member stacks, inside the ring: `TAIL` on both sides, `P` on the left and `Q` on the right in the NMOS group, `OUTN` on the left and `OUTP` on the right in the PMOS group. Partners' columns run over the union of their spans, the shorter one with a dummy length. No net runs around a ring.

| Block | Width (um) | Height (um) | Area (um²) |
|---|---|---|---|
| `gated_comparator_n` | 11.39 | 25.60 | 291.6 |
| `gated_comparator_p` | 8.23 | 12.72 | 104.7 |
| `gated_comparator` | 11.39 | 38.82 | 442.2 |

These are the bounding boxes of the shapes that rastel draws. Sign-off's `area` figure, read from the GDS, is given under Sign-off. The block misses the 300 um² of the plan, because every member keeps the metal2 track bands of its own stack, one band of two to eight tracks on each side of a row, and the groups' joining columns and their rings' clearance widen the NMOS group to 11.39 um around a 6.6 um pair row. With the metal3 columns beside the rings and the ports 0.6 um past them, the block was 13.92 um × 39.84 um, 554.57 um² (CI's run of commit 0cd27fb).

### Routes

The nets between the groups leave a ring on metal2, each as the continuation of one member's track to a metal3 column, two columns on each side at a pitch of 0.63 um. Both columns of a side run over the NMOS group's ring and its clearance, within the ring's width, because the groups hold no metal3 there and only their body tracks cross that zone on metal2. Beside the narrower PMOS group the stubs run out past its ring to the same columns.

| Column, from the rings outwards | Left | Right | From | To |
|---|---|---|---|---|
| 1 | `P`, and `INP` below it | `Q`, and `INN` below it | the NMOS latch's source line (the pair's lower gate track for the inputs) | the reset row's `P` and `Q` tracks (the bottom edge for the inputs) |
| 2 | `OUTN` | `OUTP` | the NMOS latch's drain line | the top edge, past the reset row's `OUTN` and `OUTP` tracks |

The NMOS latch gives each pair of partners one line, `P` on its left and `Q` on its right, so their stubs are mirror images. The reset row's band holds `OUTN` above `P` and `OUTP` below `Q` (`doc/primitives.md`), so the stub of `OUTP` crosses the column of `Q` on its way out. The columns of `P` and `Q` therefore run on past the stub of `OUTN` as well, so that each output's stub crosses its partner's neighbour once, and each pair of partner columns spans the union of the two. A via's metal2 pad is wider than its stub, so it is kept flush with the stub's edge that faces another stub or a body track and overhangs on the free side. The outputs leave the PMOS group from the reset row and not from the PMOS latch above it, which the group already joins to them. A second stub from the PMOS latch to the top edge gave `OUTP` 0.11 fF more than `OUTN`, because the latch's drain tracks lie on two lines.

`CLK` runs on one metal3 track, 0.33 um wide, on the axis over both groups, from the block's bottom edge up to the reset row's gate track. It is lifted to the track from the tail switch's gate track and from the reset row's, each via flush with the track's edge away from the next track, and every pair of partners crosses it alike.

Every via stack between metal2 and metal3 has the kit's rule values from its Magic technology file (`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`).

| Rule | Value |
|---|---|
| via1 with its border (via.1a + 2 via.4a) | 0.26 um |
| metal1 and metal2 past via1 on one axis (via.5a, met2.5) | 0.03 um |
| via2 with its border (via2.1a + 2 via2.4) | 0.28 um |
| metal2 past via2 on one axis (via2.4a) | 0.045 um |
| metal3 past via2 on every side (met3.4) | 0.025 um |
| least area of metal1, metal2, metal3 (met1.6, met2.6, met3.6) | 0.083, 0.0676, 0.24 um² |
| metal3 width and spacing (met3.1, met3.2) | 0.3 um |

### Ports

The ports are labels in the top cell, numbered in the order of the `.subckt` line.

| Port | Number | Place |
|---|---|---|
| `INP` | 1 | bottom edge (the p-tap ring's outer edge), left column 1, metal3 |
| `INN` | 2 | bottom edge, right column 1, metal3 |
| `CLK` | 3 | bottom edge, on the axis, metal3 |
| `OUTP` | 4 | top edge, right column 2, metal3 |
| `OUTN` | 5 | top edge (the n-tap ring's outer edge), left column 2, metal3 |
| `VDD` | 6 | the n-tap ring's top side, metal1 |
| `VSS` | 7 | the p-tap ring's bottom side, metal1 |

The plan has the inputs enter on metal2. Here they enter on metal3, because a metal2 wire from the bottom edge would cross the tail switch's metal2 tracks.

## Sign-off

CI's whole `signoff run signoff/gated_comparator.toml` on a clean clone of commit 5579720 (2026-12-21) passed drc, lvs and pex for all 26 items (the 25 library cells and `gated_comparator`), the rebuilt views and both faults, and ended `SIGNOFF OPEN` with the energy row on the pending list. A whole run on the same sources in the working tree before it gave the same figures but for the noise rows, whose `trnoise` differs from run to run (0.180 mV to 0.398 mV there). The block's bounding box, the figure of the stretch row `area`, is 452.15 um². Every bench ran on the netlist that sign-off extracts from the layout, at all six corners, with the offset bench's 40 mismatch samples at each and its six histories in the runs without mismatch. The figures are those of that run's `build/signoff/gated_comparator/spec`, and the schematic column is the topology study's record of `t_p10` with the wiring allowance (`build/study/t_p10.json`), whose tail and pair are narrower than the block's.

| Row | Limit | Extracted | Schematic of `t_p10` with the allowance | Status after extraction |
|---|---|---|---|---|
| `offset_sigma` | 10 mV | 2.57 mV to 3.13 mV | 2.64 mV (ss -40 C), 2.72 mV (ff 85 C) | met |
| `offset_systematic` | ±2 mV | 0.125 mV at every corner, after every history | ±0.125 mV | met |
| `noise_sigma` | 1 mV | 0.210 mV to 0.386 mV | 0.416 mV (tt 85 C), 0.357 mV (ff 85 C) | met |
| `decision_delay` | 600 ps | 317 ps (ff -40 C) to 556 ps (ss -40 C) | 310 ps to 570 ps | met |
| `decision_settled` | 1000 ps | 485 ps (ff -40 C) to 841 ps (ss 85 C) | 427 ps to 785 ps | met |
| `energy` | 100 fJ | 246 fJ (ss -40 C) to 299 fJ (ff 85 C) | 154 fJ to 190 fJ | missed |
| `standby_current` | 50 nA | 10.1 nA to 16.5 nA | 8.88 nA (ff 85 C) | met |
| `gate_errors` | 0 | 0 at every corner | not run | met |
| `kickback` (stretch) | none | 427 mV to 497 mV | 357 mV (tt -40 C) | measured |
| `standby_current_high` (stretch) | none | 0.013 nA to 1554 nA | | measured |

| Corner | Delay (ps) | Settled (ps) | Energy (fJ) | Offset sigma (mV) | Noise sigma (mV) | Standby (nA) |
|---|---|---|---|---|---|---|
| tt -40 C | 408 | 603 | 254 | 2.64 | 0.216 | 10.6 |
| tt 85 C | 428 | 707 | 288 | 3.01 | 0.384 | 15.9 |
| ss -40 C | 556 | 795 | 246 | 2.57 | 0.210 | 11.1 |
| ss 85 C | 520 | 841 | 278 | 2.89 | 0.351 | 16.5 |
| ff -40 C | 317 | 485 | 261 | 2.72 | 0.251 | 10.1 |
| ff 85 C | 360 | 614 | 299 | 3.13 | 0.386 | 15.5 |

`decision_settled` is a row of the configuration beside the locked ones: the worst time over every cycle from the clock edge until the losing output is under 0.12 V, which must end 1 ns before the clock falls. The energy row stays on the pending list with these figures. The tail and pair that meet the delay with this floorplan's wiring spend 60 fJ to 110 fJ more than `t_p10` did with the allowance, and the energy row is out of reach with the allowance as well (`doc/sizing.md`). The kickback grew with the pair's width, from 357 mV to 497 mV at most. With the metal3 columns beside the rings (CI's run of commit 0cd27fb) every figure but the noise and the kickback was within 4.1 ps of delay, 10.3 ps of settling, 1 fJ and 0.02 mV of these, and the area was 554.57 um².

On the first floorplan of five sub-cells each in its own ring (1071.3 um²), the core of `t_p10` gave 404 ps to 759 ps, settled by 1062 ps at ss -40 C and spent 188 fJ to 229 fJ after extraction, in CI's whole run on a clean clone of commit 82842fc. On the compact floorplan the same core gave 379 ps to 707 ps, 1002 ps settled at ss -40 C and 178 fJ to 218 fJ (`signoff run --only pex,spec` on an earlier state of this floorplan, 2026-12-21, not kept), before the tail and the pair were widened.

### The first floorplan's wiring

This section records the redrawing of the first floorplan, measured with the core of attempt a7. The first layout (commit 930694e) carried 18 fF to 19 fF of wiring on each matched net and 20.5 fF on `CLK`. On it, decisions at ss did not end within the evaluation, so `offset_sigma` and `noise_sigma` had no value at some corners, the decision bench none at three, and the narrowed-latch fault could not be judged. The waveforms of the decision bench showed a second cause: the four reset switches, at 0.42 um each, did not charge the losing output back within the 2 ns of reset (80 mV short at ss -40 C), so each decision started leaning toward the one before it. The changes below were made in turn and measured with the decision bench on the extracted netlist. The first row used the extracted netlist of 930694e with the gates of the two off dummies between the partners moved to `CLK`, which is what the equalising switches are.

| Step | Delay ss -40 C / ss 85 C / tt -40 C / ff 85 C (ps) | Energy at the same corners (fJ) | Run |
|---|---|---|---|
| layout of 930694e | none / none / 1562 / 1257 | none / none / 149 / 189 | `/tmp/exp/base`, not kept |
| equalising switches EPQ and EOUT | 1984 / 1379 / 1285 / 816 | 130 / 157 / 157 / 186 | `/tmp/exp/eq`, not kept |
| sub-cell wiring redrawn (`doc/primitives.md`) | 1764 / 1212 / 1112 / 711 | 128 / 154 / 149 / 172 | `/tmp/exp/merged`, not kept |
| `CLK` trunk and tied end columns | 1651 / 1123 / 1040 / 669 | 109 / 132 / 127 / 149 | `build/checks/extracted/tie` |
| tail 6 um and pair 8 um a side (a7) | 1341 / 906 / 856 / 556 | 132 / 151 / 143 / 168 | `build/checks/extracted/resize` |

On the layout with the `CLK` trunk and tied end columns, every bench gave a value except the noise bench at ss -40 C, where 5 of 400 decisions ended with the outputs under 1 mV apart (4 are allowed), and at ss 85 C, where the input's gain reached only 90 within 1.5 ns. Trials on that extracted netlist with the devices' widths scaled in the netlist, not redrawn, gave 1500 ps at ss -40 C with the tail at 6 um, 1479 ps with the pair at 8 um a side and 1307 ps with both, for 13 fJ to 17 fJ more at ff 85 C, while doubling either latch pair's width gave no faster decision. The tail and pair were therefore widened (attempt a7 in `doc/sizing.md`). That cost 19 fJ at ff 85 C, which moves the missed energy row further from its limit, and was chosen because a comparator that cannot settle a decision within the evaluation at ss fails its function and not only its delay figure. The noise bench's referral runs were also lengthened to 1.85 ns after the edge (`doc/noise.md`).

After that redrawing the sub-cells gave their matched nets the capacitances below, each extracted alone with `signoff extract signoff/gated_comparator.toml CELL` on 2026-12-21, in fF (totals, and the coupling between partners), against the first drawing, with `diff_pair_n` at 0.75 um fingers and its rows facing with their gates.

| Cell | Nets | Total, first drawing | Total, redrawn | Partners, first drawing | Partners, redrawn |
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

The offset bench was run on the extracted comparator with 0.1 fF added to `OUTP`, then to `OUTN` (`loadp` and `loadn` in `benches/offset.sp`), at every corner, each offset the worst over the search from the operating point and the six histories, on 2026-12-21 on the sources of the compact floorplan with the settled sizes and the columns over the ring:

    signoff sim signoff/gated_comparator.toml offset --corner tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85 --samples 0 --at loadp=0,1e-16 -j 2 --out build/checks/load_mismatch5/outp
    signoff sim signoff/gated_comparator.toml offset --corner tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85 --samples 0 --at loadn=0,1e-16 -j 2 --out build/checks/load_mismatch5/outn

| Corner | Equal loads (mV) | 0.1 fF on `OUTP` (mV) | 0.1 fF on `OUTN` (mV) |
|---|---|---|---|
| tt -40 C | 0.125 | -0.125 | 0.125 |
| tt 85 C | 0.125 | -0.125 | 0.375 |
| ss -40 C | 0.125 | -0.125 | 0.125 |
| ss 85 C | 0.125 | -0.125 | 0.125 |
| ff -40 C | 0.125 | -0.125 | 0.125 |
| ff 85 C | 0.125 | -0.125 | 0.375 |

The clean offset with equal loads is within the 1.2 mV that the budget allows, and 0.1 fF on one output moves it by at most one step of the search (0.25 mV), down with the load on `OUTP` and up with it on `OUTN`, so every value stays inside ±2 mV. Each of the six histories read the same offset as the search from the operating point in these runs, except at tt 85 C with the load on `OUTN`, where the search from the operating point read 0.125 mV and every history 0.375 mV. The same runs with the columns beside the rings (`build/checks/load_mismatch4`) gave the same table but 0.375 mV at ss 85 C with the load on `OUTN`. The runs on the first floorplan with `t_p10` (`build/checks/load_mismatch3`, with the offset deck before commit ceec908) gave the values of `load_mismatch4`.

## Narrowed-latch fault

`tests/faults/shrink_latch_device.patch` narrows device A of `latch_pair_n` (drain `OUTN`, source `P`) from 1 um to 0.42 um per finger, in the layout and the schematic alike. The NMOS group draws its members from the same primitives, so the narrowed device stands in `gated_comparator_n` as well. It is in the configuration as `[[fault]] shrink_latch_device` with `fails = "spec:offset_systematic"`. In CI's whole run of commit 5579720 the faults check passed both faults in 85 s, and the offsets of the extracted comparator, each the worst over the search from the operating point and the six histories, were these:

| Corner | Clean (mV) | With the fault (mV) | Shift (mV) |
|---|---|---|---|
| tt -40 C | 0.125 | 6.125 | +6.00 |
| tt 85 C | 0.125 | 19.125 | +19.00 |
| ss -40 C | 0.125 | 5.375 | +5.25 |
| ss 85 C | 0.125 | 19.875 | +19.75 |
| ff -40 C | 0.125 | 6.625 | +6.50 |
| ff 85 C | 0.125 | 19.125 | +19.00 |

The patch narrows the channel only, so in the extracted netlist both fingers of the device read w=0.42 while their junction areas stay those of the 1 um columns, and the wiring of `OUTP` rises by 0.043 fF. The fault takes the offset past 2 mV at every corner, so `offset_systematic` fails with it and passes without it. On the first floorplan with `t_p10` the shift was +3.25 mV to +13.5 mV, and on the schematic of `t_p10` with the wiring allowance only +0.25 mV to +0.75 mV at -40 C and +6.25 mV to +7.0 mV at 85 C (`doc/sizing.md`). An earlier schematic study at the sizes of a6 gave -3.9 mV to -6.1 mV, of the other sign.

### The shift by a hand count

A positive `offset_mv` means that `INP` must lie above `INN` before `OUTN` falls, so anything that weakens the pull-down of `OUTN` or helps that of `OUTP` moves it positive. The narrowing does two things, with opposite signs. The figures below were made at ss 85 C and ss -40 C on the extracted netlists of a clean copy and of a copy with the patch applied, both of the layout of commit 0cd27fb (metal3 columns beside the rings, 0.27 fF more wiring on `P` and 0.25 fF more on the outputs than now), with a copy of the offset deck that searches from the operating point in 12 steps (±0.016 mV) and can add elements inside the block (runs in `/tmp/hc_fine` and `/tmp/hc_wave`, 2026-12-21, not kept). On those netlists it read +0.047 mV clean and +18.67 mV and +5.27 mV with the fault, so the shift is +18.62 mV at ss 85 C and +5.22 mV at ss -40 C.

The drive. `P` and `Q` have fallen to a few millivolts about 0.5 ns after the edge, and the outputs then sit near 0.60 V while the cross-coupled pairs regenerate. Half of the latch at that bias is an inverter that drives `OUTN`, its NMOS being the narrowed device with its source at 3 mV and its pull-up the two 0.42 um PMOS fingers. Narrowing the NMOS raises that inverter's trip point by 34.0 mV at ss 85 C and by 12.5 mV at ss -40 C (one inverter in the kit's model), which holds `OUTN` higher and lets `OUTP` fall, a positive shift. The narrowed finger carries 0.39 to 0.60 of the wide finger's current at 85 C and 0.42 to 0.62 at -40 C over the decision, more near threshold, so the loss of drive is smaller at -40 C. A device of the full width whose current was scaled to the narrowed finger's (mobility 0.32 and 0.31 of the model's and a 30 mV lower threshold, within 5.5 % of its current at every point of the trip waveform) gave the drive alone: +30.1 mV at ss 85 C and +11.3 mV at ss -40 C, 0.9 of the trip-point shift at both corners.

The capacitance. Over its two fingers the narrowing removes 1.2 fF to 2.1 fF of gate-to-source capacitance between `OUTP` and `P`, 0.30 fF of gate-to-drain overlap between `OUTP` and `OUTN` and 0.2 fF to 0.4 fF of gate-to-body capacitance from `OUTP`, by the model at the early, middle and late biases of the decision. Capacitors added to the clean netlist one at a time move the offset by +7.03 mV/fF between `OUTP` and `P` at ss 85 C (+4.50 mV/fF at -40 C), by +2.47 mV/fF on `P` to ground, by -1.94 mV/fF on `OUTP` and +1.97 mV/fF on `OUTN`, and not at all between the outputs. The coupling between `OUTP` and `P` dominates: as `P` falls by over 1 V early in the evaluation it drags `OUTP` down. Removing it moves the offset negative, by -7.7 mV to -14.5 mV at ss 85 C and -2.8 mV to -9.4 mV at ss -40 C for the capacitances of the three biases. The shift less the drive alone leaves -11.5 mV and -6.0 mV, which 1.64 fF and 1.34 fF of that coupling account for, between the early and the late bias, because the device is partly off while `P` falls.

| Corner | Drive alone (mV) | Capacitance, by the sensitivities (mV) | Sum (mV) | Shift measured (mV) |
|---|---|---|---|---|
| ss 85 C | +30.1 | -7.7 to -14.5 | +15.6 to +22.4 | +18.6 |
| ss -40 C | +11.3 | -2.8 to -9.4 | +1.9 to +8.5 | +5.2 |

Why the wiring sets the sign and the size. With the same capacitance taken off or added to ground on `P`, `Q`, `OUTP` and `OUTN`, the drive part stays within 1.5 mV across a fivefold range of wiring (+29.8 mV to +30.9 mV at ss 85 C), because it is a ratio of two pull-down currents into equal loads. The capacitance part is the charge that the fall of `P` couples into `OUTP`, divided by what `OUTP` carries, so it shrinks as the wiring grows: with each node at the 4 fF of the allowance it is -21.5 mV at ss 85 C and -11.0 mV at ss -40 C, and the shift is +9.0 mV and +1.3 mV, the pattern of the schematic study with the allowance. At -40 C the drive part is a third of its value at 85 C while the coupling keeps about two thirds, so there the two nearly cancel, and which one wins depends on the sizes and the wiring. The first layout's shift of 0.5 mV to 1 mV at -40 C, of the other sign to the schematic's, is such a near cancellation, with the coupling part slightly the larger; the a6 study's -3.9 mV to -6.1 mV is the same with the coupling clearly the larger. Neither of those layouts or netlists was run again here, so their two parts were not measured.


## Extracted capacitance

`signoff extract signoff/gated_comparator.toml gated_comparator`, run on 2026-12-21 on the sources of the compact floorplan with the columns over the ring, writes `build/extracted/gated_comparator.spice`, in which the nets inside the block are named in lower case (`p`, `q`, `tail`). `scripts/balance.py` reads its capacitors with the names in upper case and fails when a partner difference is over 0.1 fF or a node's wiring is over its allowance. `tests/test_balance.py` builds and extracts the block and runs the script on it: the partner differences must pass, and the allowance is a listed miss (`xfail`), because every node is over it. Its figures are below, in fF, partner beside partner.

| Capacitance | Left net | Right net | Difference |
|---|---|---|---|
| `P`, `Q` to `VSS` | 1.932 | 1.958 | 0.026 |
| `P`, `Q` to `CLK` | 0.432 | 0.434 | 0.002 |
| `P` to `OUTN`, `Q` to `OUTP` | 2.842 | 2.843 | 0.001 |
| `P` to `OUTP`, `Q` to `OUTN` | 0.146 | 0.143 | 0.003 |
| `P`, `Q` to `TAIL` | 2.961 | 2.935 | 0.026 |
| `P`, `Q` to `VDD` | 0.664 | 0.671 | 0.007 |
| `P` to `INP`, `Q` to `INN` | 1.175 | 1.152 | 0.023 |
| `P`, `Q` in total | 12.133 | 12.117 | 0.016 |
| `OUTN`, `OUTP` to `VSS` | 3.930 | 3.940 | 0.010 |
| `OUTN`, `OUTP` to `CLK` | 0.296 | 0.291 | 0.005 |
| `OUTN`, `OUTP` to `VDD` | 5.065 | 5.083 | 0.018 |
| `OUTN`, `OUTP` in total | 13.400 | 13.428 | 0.027 |
| `P` to `Q` | 1.904 | | |
| `OUTN` to `OUTP` | 1.099 | | |

Every difference is within 0.1 fF, the largest 0.026 fF (`P` and `Q` to `VSS` and to `TAIL`). The wiring of each node of the allowance, the node's total capacitance to every other net, is over the allowance on every node:

| Node | Wiring (fF) | Allowance (fF) | Columns beside the rings, 0cd27fb (fF) | First floorplan (fF) |
|---|---|---|---|---|
| `P` | 12.133 | 4 | 12.404 | 13.278 |
| `Q` | 12.117 | 4 | 12.388 | 13.249 |
| `OUTP` | 13.428 | 4 | 13.654 | 13.595 |
| `OUTN` | 13.400 | 4 | 13.629 | 13.682 |
| `CLK` | 9.543 | 5 | 9.560 | 10.787 |
| `TAIL` | 15.234 | 2 | 15.188 | 16.637 |

Most of it lies inside the cells themselves. Each cell extracted alone (`signoff extract signoff/gated_comparator.toml CELL`, 2026-12-21, at the settled sizes) carries, in fF: `diff_pair_n` 5.04 on each drain and 8.30 on its source, `latch_pair_n` 3.40 on each drain and 0.99 on each source, `latch_pair_p` 3.22 on each drain, `reset_switches` 2.16 on each of `P`, `Q`, `OUTN` and `OUTP` and 2.37 on `CLK`, and `tail_switch` 3.37 on its drain and 3.07 on its gate. So `P` carries 8.2 fF and each output 8.8 fF in the cells before any wire joins them, against the 4 fF that the allowance gives the whole node. The groups add their joining columns (`gated_comparator_n` alone: 7.41 fF on `P`, 3.25 fF on `OUTN`, 14.82 fF on `TAIL`; `gated_comparator_p` alone: 2.16 fF on `P`, 6.29 fF on `OUTN`), and the block its stubs and columns, about 2.6 fF on `P` and 3.9 fF on each output. Within a cell the largest parts are the couplings of each drain column's local interconnect and strap to its source neighbours (2.5 fF between the pair's drains and `TAIL` alone) and every track's fringe to the substrate or the n-well, about 0.08 fF per micrometre of metal1 or metal2. The allowance cannot be met while every member keeps one track for each of its nets across the whole row, which is the next step for these nets.

### Junction areas

Magic gives each extracted device its own `ad`, `as`, `pd` and `ps`. Summed over the devices of each net in the extracted block of attempt a7 (1.0 um pair fingers, 0.42 um reset switches; the sums were not taken again for `t_p10`), `P` and `Q` carry 1.798 um² and 16.76 um each, `OUTP` and `OUTN` 0.515 um² and 5.36 um each and `TAIL` 3.64 um² and 33.28 um. The drawn diffusion of `P` is four drain columns of the input pair (4 × 0.28 um × 1.0 um), the two inner source columns of `latch_pair_n` (2 × 0.28 um × 1.0 um) and one column of the reset row (0.28 um × 0.42 um), 1.798 um², which the sum matches. With the first layout, whose end dummies had both terminals on `P`, `Q` or `TAIL`, the sums were 3.358 um² on `P` and 3.208 um² on `Q` against 1.69 um² drawn, and 6.42 um² on `TAIL`: Magic gave each such dummy the whole diffusion of its net as its source area, besides the areas it gave every other device on the net. Tying the end columns to the body (Floorplan above) removed both the double count and the 0.15 um² difference between `P` and `Q`, which `scripts/balance.py` does not see because it reads only the `Cw` lines.

### The balance script

`python3 scripts/balance.py [NETLIST] [--cell CELL] [--nets A:B,...] [--compare A:B,...] [--allowance NET=FF,...]` prints the capacitance of each compared net to `VSS`, to every other net and in total, then compares each net with its partner under the mirror map, which exchanges `P` with `Q`, `OUTP` with `OUTN` and `INP` with `INN` and maps every other net onto itself. So C(`P`,`OUTN`) is set against C(`Q`,`OUTP`). It ends with the wiring of each node of the allowance, which is the node's total capacitance to every other net, against that allowance. The netlist defaults to `build/extracted/gated_comparator.spice`, the mirror map to `P:Q,OUTP:OUTN,INP:INN` and the compared pairs to `P:Q,OUTP:OUTN`. A sub-cell is read with its own pairs and without the block's allowance, for example `--nets DA:DB,SA:SB --allowance none` for `latch_pair_n`.

`--allowance` gives the most wiring capacitance of each named node as a list of items such as `P=4`, in fF. The default, `P=4,Q=4,OUTP=4,OUTN=4,CLK=5,TAIL=2`, is the wiring allowance that the topology study lumped on these nodes (`doc/sizing.md`). A node whose wiring equals its allowance passes. `--allowance none` judges no node, and the script then prints `wiring allowance: none judged (--allowance none)` in place of the table. Net names may be given in either case. The option is refused when an item is not a net and a plain number of fF (a scale factor such as `4f` is refused here), when a value is negative, when a net is named twice or is `VSS`, and when the cell has no such net.

The allowance table lists the nodes in the order given, with these columns:

| Column | Meaning |
|---|---|
| `node` | the net |
| `wiring` | its total capacitance to every other net, in fF |
| `allowance` | its allowance, in fF |
| `margin` | the allowance less the wiring, in fF, negative when the node is over |
| last | `over` when the wiring exceeds the allowance, empty otherwise |

| Exit status | Meaning |
|---|---|
| 0 | every partner difference is at most 0.1 fF, and every node of the allowance is within it |
| 1 | a difference exceeds 0.1 fF or a node's wiring exceeds its allowance, and each one is named on standard error |
| 2 | the netlist or an option cannot be read, and no figure is printed |

Values are read with the SPICE scale factors, in either case, as ngspice reads them. These are T, G, MEG, K, M (milli), MIL (25.4e-6), U, N, P, F and A. Only the element's own unit may follow the factor (F on a capacitor, OHM on a resistor, in either case), so `1pF` reads as 1e-12 and `10kohm` as 1e4. Note that F straight after the number is the femto factor, so `1e-12F` reads as 1e-27, as in ngspice. Other letters after a value (`2.5x`, `1pFarad`), which ngspice ignores, are refused, and so is the other element's unit (`2.5ohm` on a capacitor). The substrate ties that signoff's extraction writes, such as `Rsubstrate untied_substrate 0 1m` in `latch_pair_p` and `reset_switches`, are therefore read. A resistor to node 0 joins no two nets. With resistance extraction Magic splits a net into nodes named after it (`P__1`), joined to it by wire resistors, and the script counts their capacitance as that of the net.

A netlist is refused when it is missing, empty or not text, lacks its `.subckt` or `.ends`, holds a line that is not a comment, device, capacitor or resistor, holds a capacitance or resistance that is not a positive finite number, holds a resistor between two whole nets, or lacks a named net. It is refused as well when a compared net or a node of the allowance has no capacitance. Ground is always `VSS`, so the script does not read cells whose body is `VDD` alone.

The script's reading was compared once with a hand sum. `tests/cases/balance/wires.tcl` draws two metal2 wires over the substrate, `P` of 20 um by 0.28 um and `Q` of 10 um by 0.28 um, 4.72 um apart, with a `VSS` tap, and `signoff extract` wrote `tests/fixtures/balance/wires.spice` from it on 2026-12-20. With the metal2 values of the kit's nominal extraction style (`sky130A.tech`, 17.5 aF/um² of area and 37.76 aF/um of edge), `P` should carry 0.098 fF + 1.532 fF = 1.630 fF and `Q` 0.049 fF + 0.776 fF = 0.825 fF. The script reads `P` at 1.499 fF to `VSS` plus 0.100 fF to `Q`, 1.598 fF in total, and `Q` at 0.794 fF in total, 2 % and 4 % under the hand sums, because the coupling between the wires takes part of each one's edge capacitance. `tests/test_balance.py` holds the comparison, which a factor of 2 or a wrong unit would fail.
