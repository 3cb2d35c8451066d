# Sizing of the gated comparator

The comparator is a StrongARM core of five signed-off cells, with `CLK` on the tail and reset gates and the latch nodes as the outputs. The study below settled the sizes on the schematic (attempt a6). The settled sizes met the offset, energy and standby rows on the schematic at every corner and missed the decision delay row at ss. The delay row is out of reach with this core and these devices, and its record is at the end of this page. After the layout was extracted, the tail and the input pair were widened (attempt a7, at the end of this page), and those are the sizes in the catalogue now.

## Settled sizes

| Cell | Devices | W per finger / L (um) | Fingers | W in all |
|---|---|---|---|---|
| `tail_switch` | nfet_01v8_lvt | 1.0 / 0.35 | 4 | 4 um |
| `diff_pair_n` | nfet_01v8_lvt, ABBA over BAAB | 0.75 / 0.35 | 8 per side | 6 um per side |
| `latch_pair_n` | nfet_01v8_lvt | 1.0 / 0.35 | 2 per side | 2 um per side |
| `latch_pair_p` | pfet_01v8_lvt | 0.42 / 0.35 | 2 per side | 0.84 um per side |
| `reset_switches` | pfet_01v8_lvt | 0.42 / 0.35 | 1 each | 0.42 um each |

These are attempt `a6` of `benches/sizing/attempts.toml`, which were the values of `COMPARATOR` in `src/rastel/catalogue.py` until attempt a7 replaced them. The NMOS latch keeps the plan's 2/0.35 per side. At the least width its devices could not be narrowed any further, so the `shrink_latch_device` fault would change nothing.

## Method

Each attempt is written as its own schematic netlist by `scripts/sizing.py`, which builds the five sub-cells and the block into `build/study/NAME` and a copy with device A of `latch_pair_n` narrowed to 0.42 um per finger into `build/study/NAME_shrunk`. The benches then run on that netlist with `signoff sim signoff/gated_comparator.toml BENCH --schematic -D netlists=build/study/NAME/netlist`, at ss -40 C, ss 85 C and ff 85 C, and the offset with 40 mismatch samples at tt -40 C, ss -40 C, ss 85 C and ff 85 C. Every attempt in this page was run on 2026-12-20 with

    python3 scripts/sizing.py benches/sizing/attempts.toml NAME --samples-at tt_m40 ss_m40 ss_85 ff_85

from the working tree of the change that added this page. The energy split into its VDD and CLK parts comes from `energy_shares` in `benches/post.py`, read from each run's `decision_wave.dat`.

The block's netlist is written in the kit's simulation format. Two things depend on it. The LVS format gives each device `m` but no `mult`, and the kit divides a device's threshold mismatch by the square root of `l*w*mult`, so an 8-finger device drew the mismatch of one finger. The offset sigma of `a1` read 12.0 mV in that format and 4.3 mV in the simulation format (40 samples at tt -40 C each). The simulation format also carries each device's junction areas and perimeters, which rastel writes from the drawn finger row (half of each shared diffusion to each of its two gates, the whole end column to its one gate). The kit symbol's own estimate is a whole 0.29 um column on each side of every finger, about twice the drawn area.

## Attempts

Delay is the worse sign at each corner, energy the total per decision and its VDD and CLK parts at ff 85 C. The offset columns give the clean systematic offset and the offset with the narrowed latch device, each at ss -40 C, ss 85 C and ff 85 C, and the sigma over 40 samples at its worst of the four corners run.

| Attempt | Tail | Pair | NMOS latch | PMOS latch | Delay ss -40 / ss 85 / ff 85 (ps) | Energy ff 85 (VDD + CLK, fJ) | Offset clean / narrowed (mV) | Sigma (mV) |
|---|---|---|---|---|---|---|---|---|
| a1 | 6/0.35 | 6/0.35 | 2/0.35 | 1/0.35 | 768 / 547 / 328 | 97.3 (69.4 + 27.9) | +0.125 / -3.9, -3.1, -5.1 | 4.37 |
| a2 | 4/0.35 | 6/0.5 | 2/0.35 | 1/0.35 | 835 / 669 / 426 | 91.4 (71.1 + 20.3) | +0.125 / -4.1, -4.4, -6.9 | 3.72 |
| a3 | 6/0.35 | 12/0.35 | 0.84/0.35 | 0.84/0.35 | 506 / 500 / 329 | 110.3 (82.3 + 28.0) | ±0.125 / no shift | 3.44 |
| a4 | 5/0.35 | 6/0.35 | 0.84/0.35 | 0.84/0.35 | 671 / 536 / 339 | 82.7 (57.9 + 24.7) | ±0.125 / no shift | 4.63 |
| a6 | 4/0.35 | 6/0.35 | 2/0.35 | 0.84/0.35 | 841 / 616 / 369 | 86.1 (65.5 + 20.6) | +0.125 / -3.9, -3.9, -5.9 | 4.35 |

`a1` and `a2` are the plan's third and second hand sizings. Both are slower here than in the plan's hand netlists (437 ps and 521 ps at ss -40 C), because these netlists hold the drawn dummies and junctions. `a3` and `a4` put both latches at the least width, which made them fast and frugal respectively, but the narrowed-latch copy is then the same circuit, so the fault could not move the offset.

Sweeps of the decision bench alone, from the same file and command:

| Attempt | Tail | Pair | NMOS latch | PMOS latch | Delay ss -40 / ss 85 / ff 85 (ps) | Energy ff 85 (VDD + CLK, fJ) | Narrowed offset (mV) |
|---|---|---|---|---|---|---|---|
| s1 | 5/0.35 | 10/0.35 | 0.84/0.35 | 0.84/0.35 | 569 / 528 / 343 | 97.1 (72.9 + 24.2) | |
| s2 | 5/0.35 | 6/0.35 | 2/0.35 | 0.84/0.35 | 793 / 570 / 341 | 91.4 (67.1 + 24.3) | -3.9, -3.6, -5.6 |
| s3 | 5/0.35 | 8/0.35 | 2/0.35 | 0.84/0.35 | 741 / 549 / 339 | 98.7 (74.3 + 24.4) | -3.4, -2.6, -4.4 |
| b3 | `a3` with every dummy removed | | | | 476 / 471 / 313 | 104.7 (76.6 + 28.1) | |
| b6 | `a6` with every dummy removed | | | | 731 / 545 / 334 | 79.5 (59.0 + 20.5) | |

`b3` and `b6` are bounds, not designs. They show what the dummies cost at these sizes, about 13 % of the delay and 8 % of the energy at `a6`.

### Native input pair

`a5` is `a4` with the input pair made of nfet_03v3_nvt at its least L (6/0.5 per side), run with the decision bench at ss -40 C only. It took 847 ps against 671 ps for the LVT pair of `a4`, with 81.5 fJ at that corner against 62.9 fJ. As in the plan's hand netlist, the native pair is slower, so it was not pursued.

## The settled sizes at every corner

These figures come from `signoff run signoff/gated_comparator.toml` on the schematic (`build/netlist/gated_comparator.spice`, written by `make build` at the settled sizes), run on 2026-12-20 with the change that added this page.

| Corner | Delay (ps) | Energy (fJ) | Aperture (ps) | Offset (mV) | Narrowed offset (mV) | Sigma, 40 samples (mV) | Standby, CLK low (nA) | Standby, CLK high (nA) |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 535 | 69.3 | 213 | -0.125 | -4.875 | 4.27 | 2.49 | 0.10 |
| tt 85 C | 463 | 80.9 | 178 | -0.125 | -4.875 | 4.32 | 3.66 | 192 |
| ss -40 C | 841 | 67.0 | 330 | +0.125 | -3.875 | 4.30 | 2.64 | 0.01 |
| ss 85 C | 616 | 77.5 | 240 | +0.125 | -3.875 | 4.34 | 3.87 | 12.2 |
| ff -40 C | 372 | 71.6 | 146 | +0.125 | -6.125 | 4.25 | 2.33 | 7.5 |
| ff 85 C | 369 | 86.1 | 135 | +0.125 | -5.875 | 4.35 | 3.46 | 1485 |

The narrowed offsets come from `signoff sim signoff/gated_comparator.toml offset --schematic --corner tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85 -D netlists=build/study/a6_shrunk/netlist`. Narrowing one NMOS latch device to 0.42 um moves the offset by 4.0 mV to 6.25 mV, so `offset_systematic` sees it at every corner. The clean offset is a quarter of a millivolt either side of zero because the balanced schematic has no offset of its own, and the bisection's first step, at exactly zero input, can go either way.

With the clock stopped high the current reaches 1.5 uA at ff 85 C, as review finding 7 found. The low side's PMOS latch device and three reset switches are then off with the supply across them. The row for that state is a stretch row.

## Budget shares

| Quantity | Share on the schematic | Settled sizes | |
|---|---|---|---|
| delay at ss | 500 ps | 841 ps at -40 C, 616 ps at 85 C | missed, over the 600 ps limit too |
| energy from VDD, ff 85 C | 62 fJ | 65.5 fJ | over by 3.5 fJ |
| energy from CLK, ff 85 C | 22 fJ | 20.6 fJ | met |
| energy in all, ff 85 C | 84 fJ | 86.1 fJ | over the share by 2.1 fJ, 13.9 fJ under the limit |
| offset sigma | 6.5 mV | 4.35 mV | met |
| systematic offset | 1.2 mV after extraction | 0.125 mV | met on the schematic |
| standby, CLK low, ff 85 C | 10 nA for off currents and junctions | 3.46 nA | met |

The energy is over its schematic share by 2.1 fJ, which takes that much out of the 10 fJ set aside for extraction and the 6 fJ margin. The clock charge was reduced first, as the plan asks. The tail was cut from 6 um (`a1`) to 4 um, which took the CLK part from 27.9 fJ to 20.6 fJ, and the PMOS latch went to the least width.

## Decision delay: out of reach

No attempt met 500 ps at ss together with the energy share, and none that kept the energy under the 100 fJ limit met even the 600 ps limit while a narrowed latch device could still move the offset by more than 2 mV. The three recorded attempts are `a1` (768 ps, 97.3 fJ, the plan's fast sizing), `a3` (506 ps, but 110.3 fJ and no latch left to narrow) and `a6` (841 ps, 86.1 fJ, settled).

The delay at ss -40 C is long for three reasons that the runs show:

- The LVT input pair sits at a 0.7 V common level with a threshold of about 0.6 V there, so the pair's current is small and P and Q take long to fall far enough for the NMOS latch to conduct. In the second cycle of `a6` at ss -40 C, Q reached 0.6 V 313 ps after the clock edge and OUTP half supply 840 ps after it (that run's deck rerun with these two measures added). A wider pair shortens this, but P and Q fall to ground in every decision, so their capacitance costs energy from VDD in proportion (`s2` to `s3` gave 52 ps for 7.3 fJ).
- A wider tail helps the same way and costs clock charge directly (`a6` to `s2` gave 48 ps for 5.3 fJ).
- The NMOS latch at the plan's 2/0.35 loads P, Q and the outputs. At the least width it is faster (`a4`, `a3`), but then the locked narrowed-latch fault has nothing to narrow. The fault was not made easier by a wider latch than the plan's.

Across the attempts the product of the ss -40 C delay and the ff 85 C energy lies between 50,000 and 75,000 ps·fJ, while 500 ps with 84 fJ needs 42,000. The bound `b3`, with every dummy removed from the fastest attempt, reached 476 ps only at 104.7 fJ. A faster core needs a change of topology, such as the double-tail comparator that the plan names as its fallback, rather than other sizes. The row stays on the pending list with its best figure and this record.

## After extraction: attempt a7

On the extracted layout the matched nets carry 12.5 fF to 13.6 fF of wiring each, after the redrawing described in `doc/gated_comparator.md`, and at ss the latch of a6 then did not settle every small decision within the evaluation. The tail and the pair were therefore widened, the tail to 6 fingers of 1.0/0.35 and the pair to 8 fingers of 1.0/0.35 a side. Attempt `a7` of `benches/sizing/attempts.toml` holds these sizes, and they are the values of `COMPARATOR` now. The reset row also holds the two equalising switches EPQ and EOUT, and every end dummy's outer column is tied to the body, so the schematic differs from that of a6 in more than the two sizes.

The figures below come from

    signoff sim signoff/gated_comparator.toml decision offset standby noise gating kickback --schematic --corner tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85 -j 3 --out build/checks/resize_schematic

run on 2026-12-21 on `build/netlist/gated_comparator.spice` (sha256 15fbc488edf3b26c04f7f95252ec7c3422c8e2d624254c960624011f287c9073), and the narrowed offsets from the same offset bench without mismatch on the netlist that `make build` writes with `tests/faults/shrink_latch_device.patch` applied to a copy of the sources (`build/checks/resize_schematic_shrunk`).

| Corner | Delay (ps) | Energy (fJ) | Aperture (ps) | Offset (mV) | Narrowed offset (mV) | Sigma, 40 samples (mV) | Standby, CLK low (nA) | Standby, CLK high (nA) |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 454 | 85.2 | 178 | -0.125 | -4.125 | 3.67 | 3.00 | 0.10 |
| tt 85 C | 391 | 99.0 | 150 | +0.125 | -2.875 | 3.72 | 4.44 | 192 |
| ss -40 C | 701 | 81.8 | 275 | -0.125 | -3.375 | 3.69 | 3.17 | 0.01 |
| ss 85 C | 506 | 94.6 | 197 | +0.125 | -2.125 | 3.71 | 4.64 | 12.2 |
| ff -40 C | 320 | 88.5 | 127 | +0.125 | -5.125 | 3.65 | 2.82 | 7.5 |
| ff 85 C | 315 | 105.8 | 115 | +0.125 | -3.125 | 3.75 | 4.28 | 1485 |

At ff 85 C the energy is 74.7 fJ from `VDD` and 31.1 fJ from `CLK` (`energy_shares` in `benches/post.py`, from that run's `decision_wave.dat`). On the schematic a7 misses the energy limit at ff 85 C by 5.8 fJ, where a6 was 13.9 fJ under it, and takes 701 ps at ss -40 C against 841 ps. On the extracted netlist the energy is 121.2 fJ from `VDD` and 47.2 fJ from `CLK` at ff 85 C, 168 fJ in all, and the worst delay 1341 ps at ss -40 C (`doc/gated_comparator.md`). Both rows are missed after extraction with either sizing. The trade was made for the delay because with a6 the extracted latch left decisions of the noise bench unsettled at ss -40 C and could not reach the noise bench's gain of 100 within 1.5 ns at ss 85 C, so that `noise_sigma` had no value there. The narrowed latch device moves the schematic offset by -2.25 mV to -5.25 mV, and the extracted offset by +0.5 mV to +7.0 mV (`doc/gated_comparator.md`).
