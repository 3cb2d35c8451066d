# Gated comparator

`gated_comparator` compares the SPAD quench node on `INP` with the trip level on `INN` at each rising edge of the gate clock `CLK`. While `CLK` is low the comparator is reset and both outputs are high. After a rising edge `OUTN` falls if `INP` lies above `INN`, and otherwise `OUTP` falls, so `OUTP` high with `OUTN` low means that the node was above the trip level. A counter downstream takes the falling output before the falling clock edge.

The core is a StrongARM latch built from five signed-off cells of the library: an NMOS tail switch, the input pair, the NMOS and PMOS cross-coupled pairs and four PMOS reset switches that precharge the latch nodes and the input pair's drains to `VDD` while `CLK` is low. `CLK` drives the tail and reset gates directly, and the latch nodes are the outputs. The block has no clock buffer and no output stage, so with `CLK` low no PMOS device has the supply across it.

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

The sizes are those that the sizing study settled (`doc/sizing.md`, attempt a6). Widths are per finger, and every device is 0.35 um long.

| Role | Cell | Primitive | Device | W (um) | Fingers | Nets |
|---|---|---|---|---|---|---|
| tail switch | `tail_switch` | `DeviceArray` | nfet_01v8_lvt | 1.0 | 4 | `TAIL`, `CLK`, `VSS` |
| input pair | `diff_pair_n` | `DiffPair`, ABBA over BAAB | nfet_01v8_lvt | 0.75 | 8 a side | `INP`, `INN` to `P`, `Q` over `TAIL` |
| NMOS latch pair | `latch_pair_n` | `LatchPair` | nfet_01v8_lvt | 1.0 | 2 a side | `OUTN`, `OUTP` over `P`, `Q` |
| PMOS latch pair | `latch_pair_p` | `LatchPair` | pfet_01v8_lvt | 0.42 | 2 a side | `OUTN`, `OUTP` from `VDD` |
| reset switches | `reset_switches` | `DeviceArray` | pfet_01v8_lvt | 0.42 | 1 each | `P`, `Q`, `OUTN`, `OUTP` from `VDD`, gates on `CLK` |

## Layout

![gated_comparator](pictures/gated_comparator.png)

The picture is made from the built GDS by KLayout with `make pictures` (`scripts/layout_png.py`), as are those of the other cells.

The layout of `gated_comparator` is drawn by `src/rastel/blocks/gated_comparator.py` from the same sub-cells as its schematic. `make build` writes `build/tcl/gated_comparator.tcl` after every sub-cell is built, and Magic saves `build/mag/gated_comparator.mag` and `build/gds/gated_comparator.gds`. The five sub-cells are placed with `getcell` from `build/mag`. The block's `.mag` holds them as cells, and its GDS holds their structures beside its own, which lets sign-off read the GDS alone. The top cell itself holds only the routes, their via stacks and the port labels.

### Floorplan

From the bottom up the block holds `tail_switch`, `diff_pair_n`, `latch_pair_n`, `latch_pair_p` and `reset_switches`, each in its own ring, with 1.5 um between their outlines (over the 1.27 um n-well spacing of the two PMOS cells). Every sub-cell is drawn symmetric about its own centre and is centred on the vertical axis x = 0, which passes through the input pair's centroid. The placed origins are therefore mirror images about the axis. The block measures 22.03 um by 44.52 um (980.78 um²).

The finger order of `reset_switches` is RP, RQ, RN, RO (drains `P`, `Q`, `OUTN`, `OUTP`). With one finger each, RQ and RO start on their drains, the row ends on `VDD`, and each node meets its partner drain to drain across an off dummy. `DeviceArray` finds these two pairs and orders the diffusion tracks below the row as `VDD`, `OUTN`, `P`, `Q`, `OUTP`, `VDD` from the row down, which reads the same from both ends with the partners swapped. The row itself is not its own mirror image (`P` and `Q` lie in its left half), so the sub-cell is balanced by the local mirror about each dummy and not by the block's axis. The order RP, RO, RN, RQ would mirror the row about the axis, but the pairing in `DeviceArray` would then pair `P` with `OUTP` and `OUTN` with `Q`, and its track order would not be symmetric under the partner swap.

### Routes

Routes run on metal2 spines and metal3 stubs. The spines are vertical, 0.28 um wide, in seven columns on each side at a pitch of 0.7 um, beyond the via columns of the widest sub-cell. A sub-cell's metal2 track is carried out past its ring to a via column 0.5 um outside the ring, lifted to metal3 there, and taken by a horizontal stub to its spine. Each column holds one net on the left and its partner or itself on the right.

| Column, from the sub-cells outwards | Left | Right |
|---|---|---|
| 1 | `P` | `Q` |
| 2 | `OUTN` | `OUTP` |
| 3 | `TAIL` | `TAIL` |
| 4 | `INP` | `INN` |
| 5 | `CLK` | `CLK` |
| 6 | `VSS` | `VSS` |
| 7 | `VDD` | `VDD` |

Partner nets (`P` and `Q`, `OUTP` and `OUTN`, `INP` and `INN`) are drawn as mirror images wherever the sub-cells allow it. Where both partners leave one sub-cell (the input pair, both latch pairs and the reset switches), each track jogs the same length on metal2 to the middle of the two, so both stubs run on one line. The two spines of a pair span the union of their taps, where the shorter one carries a dummy length. Each pair has equal drawn lengths and equal numbers of crossings.

In the reset switches both pairs have the same middle, 0.4 um between `P` and `Q` and 1.2 um between `OUTN` and `OUTP`. `P` and `Q` meet on the middle line, and `OUTN` and `OUTP` leave one stub pitch (0.63 um) above and below it, each on its own track's side, so `OUTN` is above `P` on the left and `OUTP` below `Q` on the right. The stubs on the two sides are therefore mirror images turned upside down about the middle line, and the spines of `P` and `Q` reach past both outer stubs, so that each is crossed by one of them. Because of this, the clock is not taken from the reset switches by stubs beside them, where it would couple more to the upper stub on each side (`OUTN` on the left, `Q` on the right). Their `CLK` track is lifted at its middle by a metal3 strap to a metal3 bar 1.13 um above the sub-cell's outline, between the two `CLK` spines.

`VSS` joins the p-tap rings of the tail switch, the input pair and the NMOS latch pair, each on both sides, at the height of the ring farthest from the sub-cell's other stubs and clear of the ring's own vias. `VDD` joins the n-tap ring and both source tracks of the PMOS latch pair in the same way. The n-tap ring of the reset switches is tapped at the middle of its top side and strapped up on metal2 to a metal3 bar between the two `VDD` spines, one stub pitch above the `CLK` bar, because a stub on its sides would lie closer to one partner than to the other.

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

The ports are labels on the metal2 spines' ends in the top cell, numbered in the order of the `.subckt` line.

| Port | Number | Place |
|---|---|---|
| `INP` | 1 | bottom, left spine of column 4 |
| `INN` | 2 | bottom, right spine of column 4 |
| `CLK` | 3 | bottom, left spine of column 5 |
| `OUTP` | 4 | top, right spine of column 2 |
| `OUTN` | 5 | top, left spine of column 2 |
| `VDD` | 6 | top, left spine of column 7 |
| `VSS` | 7 | bottom, left spine of column 6 |

## Sign-off

`signoff run signoff/gated_comparator.toml`, run on 2026-12-20 after `make build` on the sources of the commit that adds this page, with the narrowed-latch fault in its configuration (6 min of wall time and 40.3 min of processor time on 8 cores), passed lock, rebuilt (44 views), drc, lvs and pex for all 22 items (the 21 library cells and `gated_comparator`). Netgen matched 24 devices and 10 nets of the block uniquely. The block's bounding box, the figure of the stretch row `area`, is 22.03 um by 44.52 um, 980.78 um².

A second run without the fault's entry, as committed, gave the same figures and ended SIGNOFF OPEN (7.1 min of wall time, 41.3 min of processor time). Every bench ran on the netlist that sign-off extracts from the layout, at all six corners, with the offset bench's 40 mismatch samples at each. The rows below are from that run (`build/signoff/gated_comparator/spec`).

| Row | Limit | Extracted | Schematic (`doc/sizing.md`, `doc/noise.md`) | Status |
|---|---|---|---|---|
| `offset_systematic` | ±2 mV | 0.375 mV at -40 C, 0.625 mV at 85 C | ±0.125 mV | met |
| `standby_current` | 50 nA | 2.67 nA to 6.44 nA | 2.33 nA to 3.87 nA | met |
| `gate_errors` | 0 | 0 at every corner | 0 | met |
| `offset_sigma` | 10 mV | no value: 9 of 240 runs ended without a decision | 4.25 mV to 4.35 mV | not measured |
| `noise_sigma` | 1 mV | 0.224 mV (ff -40 C), 0.447 mV (ff 85 C), no value at four corners | 0.335 mV to 0.677 mV | not measured |
| `decision_delay` | 600 ps | 917 ps (ff -40 C), 1257 ps (ff 85 C), 1562 ps (tt -40 C), no value at three corners | 369 ps to 841 ps | missed |
| `energy` | 100 fJ | 149 fJ (tt -40 C), 165 fJ (ff -40 C), 189 fJ (ff 85 C), no value at three corners | 67 fJ to 86 fJ | missed |
| `kickback` (stretch) | none | 174 mV to 206 mV | 172 mV to 204 mV | measured |
| `standby_current_high` (stretch) | none | 0.013 nA to 1489 nA | up to 1485 nA | measured |

The layout's wiring is the cause of every miss. The matched nets carry 18 fF to 19 fF of wiring each (table below), against about 6 fF on `P` and `Q` and 10 fF on `OUTP` and `OUTN` in the schematic with `cload`, so the latch regenerates two to three times more slowly. At three corners the decision bench's first cycle was not over, or went the wrong way, before the clock fell, and the post script stopped. In the offset search a step within 0.5 mV of the offset then leaves both outputs near 0.64 V at the end of the evaluation, and in the noise bench up to 16 of 400 decisions end with the outputs under 1 mV apart. The extra energy, 60 fJ to 100 fJ a decision, is the charge of that wiring on `P`, `Q`, the outputs and `CLK`. Over the mismatch samples that did give a value, the offset's standard deviation was 4.98 mV to 5.64 mV; that is not a sign-off figure, because the runs that gave none lie near zero offset.

The sub-cells carry most of the wiring. Extracted alone (`signoff extract signoff/gated_comparator.toml CELL`), they give each matched net 14.0 fF to 14.6 fF of the 18 fF to 19 fF it has in the block: `diff_pair_n` 8.0 fF on each drain, `latch_pair_n` 6.35 fF on each output and 3.7 fF on each source, `latch_pair_p` 6.0 fF on each output and `reset_switches` 2.3 fF on each node. Every net of a cell has a metal2 track across the whole row at the least pitch, and the tracks of a band lie side by side, so most of this is coupling between neighbouring tracks. The block's routes add about 4.5 fF on each matched net and 16 fF on `CLK`. Cutting that wiring is the next attempt at the delay and energy rows. A trial on 2026-12-20, not kept, ran `CLK` on one metal3 trunk along the axis over the sub-cells, which halved its wiring to 10.2 fF, made every spine only as tall as its taps and ended each metal1 strip at its own track. It cut `P`, `Q`, `OUTP` and `OUTN` by only 5 % to 6 %, and 16 fJ of energy at tt -40 C and ff 85 C, and it left `OUTP` and `OUTN` 0.112 fF apart, over the balance limit, because the reset switches' stubs mirror each other only upside down. Wider track pitch made every net worse. Inside `diff_pair_n` most of the drains' capacitance (3.56 fF from `DA` to `S` and 2.45 fF from `DA` to `DB`) lies between metal1 strips that cross their whole band. The next attempt therefore redraws how the four precharged nets leave the reset switches and how the input pair's strips reach their tracks.

## Load mismatch

The offset bench was run on the extracted comparator with 0.1 fF added to `OUTP`, then to `OUTN` (`loadp` and `loadn` in `benches/offset.sp`), with

    signoff sim signoff/gated_comparator.toml offset --corner tt_m40,tt_85 --samples 0 --at loadp=0,1e-16 -j 4 --out build/checks/load_mismatch/outp
    signoff sim signoff/gated_comparator.toml offset --corner tt_m40,tt_85 --samples 0 --at loadn=0,1e-16 -j 4 --out build/checks/load_mismatch/outn

and the same at ss_85 and ff_85, which share the largest clean offset with tt_85, on 2026-12-20.

| Corner | Equal loads (mV) | 0.1 fF on `OUTP` (mV) | 0.1 fF on `OUTN` (mV) |
|---|---|---|---|
| tt -40 C | 0.375 | 0.375 | 0.625 |
| tt 85 C | 0.625 | 0.375 | 0.875 |
| ss 85 C | 0.625 | no value, no decision at step 7 | 0.875 |
| ff 85 C | 0.625 | 0.375 | 0.875 |

The clean offset with equal loads is within the 1.2 mV that the budget allows, and 0.1 fF on one output moves it by one step of the search (0.25 mV), down with the load on `OUTP` and up with it on `OUTN`, so every measured value stays inside ±2 mV. The run at ss 85 C with 0.1 fF on `OUTP` gave no value, for the reason given above, so the item stays open.

## Narrowed-latch fault

`tests/faults/shrink_latch_device.patch` narrows device A of `latch_pair_n` (drain `OUTN`, source `P`) from 1 um to 0.42 um per finger, in the layout and the schematic alike. In signoff's faults check of the run above, the offset of the extracted comparator with the fault planted was:

| Corner | Clean (mV) | With the fault (mV) | Shift (mV) |
|---|---|---|---|
| tt -40 C | 0.375 | 1.875 | +1.50 |
| tt 85 C | 0.625 | 7.875 | +7.25 |
| ss -40 C | 0.375 | no value, no decision at step 7 | |
| ss 85 C | 0.625 | 6.875 | +6.25 |
| ff -40 C | 0.375 | 1.875 | +1.50 |
| ff 85 C | 0.625 | 8.125 | +7.50 |

At 85 C the fault takes the offset well past 2 mV, but at ss -40 C the run gave no value, and signoff judges a row that gives no value at one corner as not measured rather than failed. The faults check therefore did not count the fault as caught, and its `[[fault]]` entry is left out of the configuration until every corner gives a value. At -40 C the shift is 1.5 mV, under the row's 2 mV. The schematic study gave -3.9 mV to -6.1 mV with the same device narrowed (`doc/sizing.md`), of the other sign and larger at -40 C, and the cause of that change was not looked into.

## Extracted capacitance

`signoff extract signoff/gated_comparator.toml gated_comparator`, run on 2026-12-20, writes `build/extracted/gated_comparator.spice`, in which the nets inside the block are named in lower case (`p`, `q`, `tail`). `scripts/balance.py` reads its coupling capacitances (`Cw` lines) with the names in upper case and fails when a partner difference is over 0.1 fF. `tests/test_balance.py` builds and extracts the block and runs the script on it, so `make test` fails on such a difference. Its figures for the layout as drawn now are below, in fF, partner beside partner.

| Capacitance | Left net | Right net | Difference |
|---|---|---|---|
| `P`, `Q` to `VSS` | 4.440 | 4.469 | -0.029 |
| `P`, `Q` to `CLK` | 0.183 | 0.232 | -0.049 |
| `P` to `OUTN`, `Q` to `OUTP` | 4.218 | 4.184 | 0.034 |
| `P` to `OUTP`, `Q` to `OUTN` | 0.278 | 0.276 | 0.001 |
| `P`, `Q` to `TAIL` | 3.576 | 3.578 | -0.002 |
| `P`, `Q` to `VDD` | 0.918 | 0.919 | -0.001 |
| `P` to `INP`, `Q` to `INN` | 0.735 | 0.736 | -0.001 |
| `P`, `Q` in total | 18.323 | 18.368 | -0.045 |
| `OUTN`, `OUTP` to `VSS` | 4.184 | 4.158 | 0.026 |
| `OUTN`, `OUTP` to `CLK` | 0.607 | 0.551 | 0.056 |
| `OUTN`, `OUTP` to `VDD` | 6.345 | 6.361 | -0.016 |
| `OUTN`, `OUTP` in total | 19.244 | 19.145 | 0.099 |
| `P` to `Q` | 3.875 | | |
| `OUTN` to `OUTP` | 3.614 | | |

Every difference is within 0.1 fF, and the totals of `OUTN` and `OUTP` differ by 0.099 fF, so the margin is small. The largest remaining differences are to `CLK` and between `P` to `OUTN` and `Q` to `OUTP`. Both are taken to come from the reset switches' stubs, which mirror each other only upside down. `OUTN` on the left and `Q` on the right are the upper stubs, nearer to the sub-cell's own `CLK` track and to the `CLK` bar, and `OUTN` crosses the spine of `P` near its upper end while `OUTP` crosses the spine of `Q` in its length. The differences to `CLK` fell as the `CLK` bar was raised. With `CLK` taken from the reset switches by stubs beside them, as first drawn with these sub-cells, `OUTN` and `OUTP` differed by 0.133 fF to `CLK` and 0.124 fF in total, and `P` and `Q` by 0.101 fF to `CLK`. The cause of the differences to `VSS` (0.029 fF and 0.026 fF) was not found.

### Junction areas

Magic gives each extracted device its own `ad`, `as`, `pd` and `ps`. Summed over the devices of each net in the extracted block, `P` carries 3.358 um² and 32.00 um and `Q` 3.208 um² and 30.70 um, while `OUTP` and `OUTN` carry 0.515 um² and 5.36 um each. The whole difference lies on the end dummies of `latch_pair_n`, whose drain and source are on one net (`SA`, or `P`, at one end and `SB`, or `Q`, at the other). Both are extracted with an `as` of 1.69 um² and 15.94 um. As `ad` and `pd` the dummy at the `P` end is given the end column (0.29 um² and 2.58 um) and the one at the `Q` end half of an inner column (0.14 um² and 1.28 um). The drawn diffusion of `P` and `Q` is equal and the two dummies are mirror images, so the difference arises in how the extraction assigns their terminals and not in the drawing. No drawing change was made for it. Tying the end columns to `VSS` would remove the dummies with one net on both terminals, but it changes the rows, views and junctions of every cell and was not tried. The simulated netlist therefore carries about 0.2 fF more junction capacitance on `P` than on `Q`, which `scripts/balance.py` does not see, because it reads only the `Cw` lines.

### The balance script

`python3 scripts/balance.py [NETLIST] [--cell CELL] [--nets A:B,...] [--compare A:B,...]` prints the capacitance of each compared net to `VSS`, to every other net and in total, then compares each net with its partner under the mirror map, which exchanges `P` with `Q`, `OUTP` with `OUTN` and `INP` with `INN` and maps every other net onto itself. So C(`P`,`OUTN`) is set against C(`Q`,`OUTP`). The netlist defaults to `build/extracted/gated_comparator.spice`, the mirror map to `P:Q,OUTP:OUTN,INP:INN` and the compared pairs to `P:Q,OUTP:OUTN`. A sub-cell is read with its own pairs, for example `--nets DA:DB,SA:SB` for `latch_pair_n`.

| Exit status | Meaning |
|---|---|
| 0 | every partner difference is at most 0.1 fF |
| 1 | a difference exceeds 0.1 fF, and each one is named on standard error |
| 2 | the netlist or an option cannot be read, and no figure is printed |

A netlist is refused when it is missing or empty, lacks its `.subckt` or `.ends`, holds a line that is not a comment, device, capacitor or resistor, holds a capacitance that is not a positive finite number, or lacks a named net. Ground is always `VSS`, so the script does not read cells whose body is `VDD` alone.

The script's reading was compared once with a hand sum. `tests/cases/balance/wires.tcl` draws two metal2 wires over the substrate, `P` of 20 um by 0.28 um and `Q` of 10 um by 0.28 um, 4.72 um apart, with a `VSS` tap, and `signoff extract` wrote `tests/fixtures/balance/wires.spice` from it on 2026-12-20. With the metal2 values of the kit's nominal extraction style (`sky130A.tech`, 17.5 aF/um² of area and 37.76 aF/um of edge), `P` should carry 0.098 fF + 1.532 fF = 1.630 fF and `Q` 0.049 fF + 0.776 fF = 0.825 fF. The script reads `P` at 1.499 fF to `VSS` plus 0.100 fF to `Q`, 1.598 fF in total, and `Q` at 0.794 fF in total, 2 % and 4 % under the hand sums, because the coupling between the wires takes part of each one's edge capacitance. `tests/test_balance.py` holds the comparison, which a factor of 2 or a wrong unit would fail.
