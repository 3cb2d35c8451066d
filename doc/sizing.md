# Sizing of the gated comparator

The comparator is a StrongARM core of five signed-off cells, with `CLK` on the tail and reset gates and the latch nodes as the outputs. Its sizes were settled in two studies on schematic netlists. The topology study below compares eight candidate cores with the layout's wiring allowance lumped on their nodes and a double-tail comparator, and it settled attempt `t_p10`. That core precharges `P` and `Q` to `VDD`, as the first core did, with a wider tail and pair and stronger reset switches. With the allowance it meets the delay, offset, noise and standby rows at every corner and settles every decision more than 1 ns before the clock falls, and it misses the energy row at every corner. No candidate met the energy row with the allowance, and the cores that spend less than the settled one keep a memory of the last decisions that breaks the systematic offset row. The earlier study without the allowance (attempts a1 to a7) follows the topology study.

## Settled sizes

| Cell | Devices | W per finger / L (um) | Fingers | W in all |
|---|---|---|---|---|
| `tail_switch` | nfet_01v8_lvt | 2.5 / 0.35 | 7 | 17.5 um |
| `diff_pair_n` | nfet_01v8_lvt, ABBA over BAAB | 3.0 / 0.35 | 8 per side | 24 um per side |
| `latch_pair_n` | nfet_01v8_lvt | 1.0 / 0.35 | 2 per side | 2 um per side |
| `latch_pair_p` | pfet_01v8_lvt | 0.42 / 0.35 | 2 per side | 0.84 um per side |
| `reset_switches` | pfet_01v8_lvt | 0.84 / 0.35 | 1 each | 0.84 um each |

These are the values of `COMPARATOR` in `src/rastel/catalogue.py`. The topology study below settled the core and the sizes of attempt `t_p10` (tail 4 × 2.5, pair 8 × 2.0 per side, reset switches 0.63) with a lumped wiring allowance of 4 fF per matched node. The compact floorplan still carries 12 fF to 14 fF on each matched node after extraction, and `t_p10` took 707 ps at ss -40 C there, so the tail, the pair and the reset switches were widened on the extracted layout (Sizes on the extracted layout, below). The reset row holds the precharge switches of `P`, `Q`, `OUTN` and `OUTP` and the two equalising switches EPQ and EOUT, each one finger. Two fingers each would break the row's mirror symmetry, because an even finger count puts each node in the middle of its own switch, and the extracted partners then differed by up to 1.2 fF. The NMOS latch keeps the plan's 2/0.35 per side, so that the `shrink_latch_device` fault has a device to narrow.

## Sizes on the extracted layout

Each attempt below was built with `make build`'s code on a copy of the tree, extracted with `signoff extract signoff/gated_comparator.toml gated_comparator` and run with `signoff sim signoff/gated_comparator.toml decision --corner ss_m40,ss_85,ff_85` on the extracted netlist, on 2026-12-21 (runs in `/tmp/sz_runs` and `/tmp/at_*`, not kept). The rows named final floorplan were drawn with the metal3 columns beside the rings (commit 0cd27fb), and the last of them with the columns over the NMOS ring as now (CI's whole run on a clean clone of commit 5579720). Every other attempt was drawn with an earlier state of the compact floorplan (the pair's body track in the middle of its gate bands, and a second output stub from the PMOS latch), whose wiring differed from the final one by less than 0.7 fF per node; a00 is `t_p10` on it. The NMOS latch is 2 × 1.0 in every attempt but b01, b02 and b05. Figures are delay / settled (ps) at ss -40 C and ss 85 C, and energy (fJ) at ff 85 C.

| Attempt | Tail | Pair per side | Reset | ss -40 C | ss 85 C | Energy ff 85 C |
|---|---|---|---|---|---|---|
| a00 (`t_p10`) | 4 × 2.5 | 8 × 2.0 | 0.63 | 714 / 1017 | 618 / 978 | 218.5 |
| b01 (NMOS latch 2 × 2.0) | 4 × 2.5 | 8 × 2.0 | 0.63 | 752 / 1077 | 612 / 948 | 234.1 |
| b03 | 6 × 2.5 | 8 × 2.0 | 0.63 | 655 / 951 | 558 / 932 | 245.0 |
| b04 | 4 × 2.5 | 16 × 2.0 | 0.63 | 684 / 943 | 646 / 975 | 281.0 |
| b06 | 4 × 2.5 | 8 × 2.0 | 0.42 | 707 / 1016 | 614 / 991 | 210.9 |
| b08 | 4 × 2.5 | 8 × 3.0 | 0.63 | 638 / 894 | 608 / 934 | 249.7 |
| c_t6_p30 | 6 × 2.5 | 8 × 3.0 | 0.42 | 569 / 827 | 537 / 893 | 267.9 |
| c_t7_p30 | 7 × 2.5 | 8 × 3.0 | 0.42 | 550 / 807 | 517 / 894 | 282.4 |
| e_t6_p30 | 6 × 2.5 | 8 × 3.0 | 0.63 | 571 / 821 | 537 / 877 | 277.6 |
| e_t7_p30 | 7 × 2.5 | 8 × 3.0 | 0.63 | 552 / 801 | 517 / 864 | 292.0 |
| k_t155x2_p275_r070 | 2 × 7.75 | 8 × 2.75 | 0.70 | 567 / 820 | 525 / 870 | 274.5 |
| l_t16_p275_r070 | 4 × 4.0 | 8 × 2.75 | 0.70 | 569 / 822 | 525 / 871 | 277.0 |
| final floorplan, 0.63 | 7 × 2.5 | 8 × 3.0 | 0.63 | 557 / 811 | 523 / 866 | 292.7 |
| final floorplan, 0.84 (settled) | 7 × 2.5 | 8 × 3.0 | 0.84 | 560 / 803 | 523 / 849 | 300.0 |
| final floorplan, columns over the ring (settled) | 7 × 2.5 | 8 × 3.0 | 0.84 | 556 / 795 | 520 / 841 | 299.3 |
| final floorplan, 1.0 | 7 × 2.5 | 8 × 3.0 | 1.0 | 562 / 798 | 524 / 838 | 306.7 |

The delay at ss -40 C follows the tail and the pair: the first phase, in which the pair discharges `P` and `Q` from `VDD` through the tail, is the longer one with 12 fF of wiring on each of them. Doubling the NMOS latch's width (b01, b02) or narrowing it (b05) made no decision faster at ss -40 C, and a wider reset row costs a few picoseconds. Every widening that gains delay costs energy at ff 85 C, which is already out of reach. In the worst cycle at ss -40 C, the first after the 1 us stop, `P` and `Q` reached 0.6 V at 305 ps and the losing output 0.6 V at 714 ps with `t_p10`, and at 244 ps and 566 ps with k_t155x2_p275_r070, so both phases shrink alike: the input pair, near threshold at -40 C, sets the pace for both, and `TAIL` starts that cycle at 0.41 V against 0.27 V in steady alternation (probes of the helper's sweep, `/tmp/sz_runs/probe_*`, not kept). Sixteen pair fingers a side (i_t16_p16x14, 16 × 1.4) were slower, 664 ps, because the wider rows carry 15.4 fF of wiring on `P`. The reset switches bound the pair's width: at 0.42 um the reset of a 24 um pair did not finish within 2 ns at ss 85 C (`P` and `Q` still at 0.65 V to 0.81 V at the next edge in c_t6_p30_r042, and a wrong decision with an 8 × 4.0 pair), and at 0.63 um the armed history's offset grew with the pair (0.625 mV at 8 × 2.5, 1.125 mV at 8 × 2.75, 1.875 mV at 8 × 3.0 and 4.625 mV at 8 × 3.5 with a 15 um to 20 um tail).

With the final floorplan and 0.63 um reset switches, the offset without mismatch read +2.125 mV at ss -40 C and +1.625 mV at ss 85 C after the armed history (four gates with `INP` at 1.2 V), against +0.125 mV from the operating point (`/tmp/run_t7p30`, offset bench with `--samples 0`): the precharge switches no longer restore the wider pair's drains within one reset. With 0.84 um every history read +0.125 mV at ss -40 C, ss 85 C and ff 85 C (`/tmp/at_084/run`), and so did 1.0 um, which is slower and spends more. The settled sizes are therefore tail 7 × 2.5, pair 8 × 3.0 per side and reset switches of 0.84 um. The sweep's k_t155x2_p275_r070 (tail 2 × 7.75, pair 8 × 2.75, reset 0.70) spends 25 fJ less at ff 85 C for 7 ps more delay at ss -40 C and 64 um² more area, and l_t16_p275_r070 (tail 4 × 4.0) 23 fJ less for 9 ps more and 12 um² more; both were run on the earlier state of the floorplan, and the settled sizes keep the larger delay margin, since the energy row is out of reach either way.

## Method

Each attempt is written as its own schematic netlist by `scripts/sizing.py`, which builds the sub-cells and the block into `build/study/NAME` and a copy with device A of `latch_pair_n` narrowed to 0.42 um per finger into `build/study/NAME_shrunk`. An attempt of the topology study (`study = true`) names its core with `pq_reset` and `pair_body`, and its netlist carries the wiring allowance of the plan's budget as capacitors from each net to `VSS` inside the block's subcircuit: 4 fF on each of `P`, `Q`, `OUTP` and `OUTN`, 5 fF on `CLK` and 2 fF on `TAIL`, and 2 fF on `CLKB` where the core has one. Where the input pair stands in a deep n-well ring with its p-well on `TAIL`, the well's capacitance, 0.12 fF/um² over the drawn deep n-well of the pair's cell (212 um² at a7's pair, 240 um² at 16 um a side), is added to `TAIL`. Each attempt's record (`build/study/NAME.json`) lists the capacitors that its netlist carried.

The benches run with `signoff sim --schematic -D netlists=build/study/NAME/netlist`, each at the corners that bound it: decision and offset (with its histories, and on the narrowed copy) at all six corners, noise at tt 85 C and ff 85 C, standby at ff 85 C, kickback at tt -40 C, and the offset over 40 mismatch samples at ss -40 C and ff 85 C. At ff 85 C the energy is split by phase from the decision run's waveform (`energy_phases` in `scripts/sizing.py`, whose three parts add up to the bench's figure) and by node with the cross-check deck `energy_nodes`, and it is measured with `INP` held at 1.2 V and at 0.2 V by `benches/checks/energy_input.sp`. Every attempt of the topology study was run on 2026-12-21 with

    python3 scripts/sizing.py benches/sizing/attempts.toml NAME --samples-at ss_m40 ff_85

from the working tree of the change that added the study, and its runs are in `build/study/NAME/runs`.

The block's netlist is written in the kit's simulation format. Two things depend on it. The LVS format gives each device `m` but no `mult`, and the kit divides a device's threshold mismatch by the square root of `l*w*mult`, so an 8-finger device drew the mismatch of one finger. The offset sigma of `a1` read 12.0 mV in that format and 4.3 mV in the simulation format (40 samples at tt -40 C each). The simulation format also carries each device's junction areas and perimeters, which rastel writes from the drawn finger row (half of each shared diffusion to each of its two gates, the whole end column to its one gate). The kit symbol's own estimate is a whole 0.29 um column on each side of every finger, about twice the drawn area.

## Topology study

### Candidates

Sizes are W/L in um, the pair's per side, and every attempt has the NMOS latch at 2/0.35 and the PMOS latch at 0.84/0.35.

| Attempt | Core | Tail | Pair | Reset switches |
|---|---|---|---|---|
| `t_a7` | `P` and `Q` precharged to `VDD` (the present core, a7) | 6/0.35 | 8/0.35 | 0.42/0.35 |
| `t_np` | no precharge of `P` and `Q`, the PMOS equaliser EPQ kept | 6/0.35 | 8/0.35 | 0.42/0.35 |
| `t_nr` | `P` and `Q` reset one threshold below `VDD` by NMOS switches (0.42/0.35) on `CLKB`, from a clock inverter of 0.42/0.35 devices | 6/0.35 | 8/0.35 | 0.42/0.35 |
| `t_bt` | `t_np` with the pair's body on `TAIL` in a deep n-well ring, 25.5 fF of well on `TAIL` | 6/0.35 | 8/0.35 | 0.42/0.35 |
| `t_np5` | no precharge, at the least tail whose first decision from rest met the delay at ss -40 C | 5/0.35 | 16/0.35 | 0.42/0.35 |
| `t_eq5` | `t_np5` with an NMOS equaliser (0.42/0.35) of `P` and `Q` on `CLKB` and two-finger output switches | 5/0.35 | 16/0.35 | 2 × 0.42/0.35 |
| `t_pb6` | precharged, the pair's body on `TAIL` in a deep n-well ring, 28.8 fF of well on `TAIL` | 6/0.35 | 16/0.35 | 0.42/0.35 |
| `t_p10` | precharged (settled) | 10/0.35 | 16/0.35 | 0.63/0.35 |

The double-tail comparator is described in its own section below, because its outputs rise at the decision and it runs on a bench of its own.

The sizes of `t_np5`, `t_eq5` and `t_p10` were found by decision-bench sweeps at ss -40 C and ff 85 C on netlists in /tmp, which are not kept. Those sweeps showed two things that set the candidates. Without a precharge, the first decision from the operating point and the one after the 1 us stop are slower than those in steady alternation by 200 ps to 280 ps at ss -40 C (for example 562 ps and 571 ps against 280 ps to 292 ps with the sizes of `t_np5`), because `P` and `Q` creep towards `VDD` while the clock is low, so the worst cycle of the bench is always one of those two. With 0.42 um output switches and no precharge of `P` and `Q`, the outputs are not back at `VDD` at the end of the reset at ss -40 C, because the output switches must also charge `P` and `Q` through the NMOS latch (0.88 V and 1.07 V at the end of a reset of the first equaliser sweep), and a wider pair makes this worse.

### Delay, settling and energy

Each cell gives the six corners in the order tt -40 C, tt 85 C, ss -40 C, ss 85 C, ff -40 C, ff 85 C. Delay is the worst of the five cycles of the decision bench, settling the worst time until the falling output is below 0.12 V.

| Attempt | Delay (ps) | Settled (ps) | Energy (fJ) |
|---|---|---|---|
| `t_a7` | 643 / 536 / 1004 / 703 / 447 / 425 | 934 / 796 / 1496 / 1022 / 641 / 652 | 110.4 / 124.8 / 106.0 / 119.6 / 114.1 / 131.6 |
| `t_np` | 531 / 527 / 806 / 658 / 412 / 419 | 812 / 788 / 1271 / 964 / 591 / 647 | 89.6 / 103.1 / 82.1 / 91.8 / 95.2 / 112.9 |
| `t_nr` | 535 / 532 / 812 / 665 / 415 / 422 | 818 / 793 / 1283 / 971 / 595 / 650 | 100.6 / 116.4 / 95.6 / 109.3 / 105.5 / 125.8 |
| `t_bt` | 505 / 511 / 758 / 636 / 411 / 414 | 776 / 771 / 1202 / 940 / 586 / 643 | 91.1 / 105.7 / 82.6 / 92.5 / 97.8 / 117.4 |
| `t_np5` | 428 / 514 / 571 / 622 / 379 / 425 | 614 / 727 / 830 / 865 / 516 / 617 | 99.2 / 111.6 / 83.9 / 96.9 / 106.7 / 127.8 |
| `t_eq5` | 434 / 521 / 580 / 630 / 384 / 431 | 624 / 735 / 846 / 874 / 523 / 623 | 115.8 / 135.5 / 108.5 / 125.3 / 122.0 / 148.1 |
| `t_pb6` | 450 / 465 / 615 / 562 / 356 / 392 | 612 / 662 / 843 / 788 / 480 / 572 | 131.2 / 150.4 / 124.1 / 141.4 / 136.8 / 160.4 |
| `t_p10` | 408 / 398 / 570 / 490 / 310 / 332 | 559 / 577 / 785 / 695 / 427 / 495 | 159.3 / 181.5 / 153.7 / 175.3 / 164.5 / 190.2 |

Only `t_p10` meets the 600 ps delay limit at every corner, with 570 ps at ss -40 C, and it settles by 785 ps there, 1215 ps before the clock falls. The cores without a precharge are slowest at ss 85 C once their pair is wide (622 ps for `t_np5`), where the probe described under their memory below found the outputs short of `VDD` at the end of a reset. No attempt meets the 100 fJ energy limit at every corner. The least energy at ff 85 C is `t_np`'s 112.9 fJ, at 806 ps.

### Offset, noise, standby and kickback

The systematic offset is the worst over the search from the operating point and the six histories of the offset bench. The study ran the offset deck as it stood before commit ceec908, which put a history's step input on `INP` alone with `INN` at `vref`, where the search from the operating point splits it about `vref`; the study was not run again with the split input. "Over 64" means that one history's search read the same sign at every step, so that the trip point lay past ±64 mV.

| Attempt | Systematic offset (mV) | Offset with the narrowed latch device (mV) | Sigma, 40 samples, ss -40 C / ff 85 C (mV) | Noise, tt 85 C / ff 85 C (mV) | Standby, ff 85 C (nA) | Kickback, tt -40 C (mV) |
|---|---|---|---|---|---|---|
| `t_a7` | +0.125 / +0.125 / +0.125 / +0.125 / +0.125 / -0.125 | -1.375 / +1.625 / -1.375 / +2.125 / -1.875 / +1.625 | 3.67 / 3.74 | 0.501 / 0.517 | 4.8 | 226 |
| `t_np` | +0.875 / +0.625 / +20.375 / +30.875 / -0.125 / +0.125 | +5.875 / +23.375 / +24.625 / over 64 / +6.625 / +21.875 | 3.65 / 3.63 | 0.479 / 0.462 | 5.8 | 214 |
| `t_nr` | +1.125 / -0.125 / +4.875 / +1.125 / -0.125 / +0.125 | +5.375 / +18.625 / +7.125 / +19.875 / +5.125 / +17.125 | 3.65 / 3.63 | 0.429 / 0.506 | 5.9 | 215 |
| `t_bt` | -1.125 / +2.625 / +22.875 / +20.625 / +0.125 / +0.125 | +6.875 / +29.375 / +33.375 / +52.125 / +7.875 / +26.875 | 3.67 / 3.68 | 0.528 / 0.574 | 12.9 | 260 |
| `t_np5` | +43.125 / +12.625 / over 64 / over 64 / -2.875 / +8.625 | +63.625 / +29.125 / over 64 / over 64 / +8.125 / +29.125 | 2.64 / 2.65 | 0.318 / 0.378 | 15.1 | 325 |
| `t_eq5` | -0.125 / +0.375 / -4.625 / -2.625 / -0.125 / -0.125 | +11.625 / +36.125 / +19.875 / over 64 / +9.125 / +23.875 | 2.63 / 2.65 | 0.360 / 0.372 | 15.8 | 325 |
| `t_pb6` | +0.125 / -0.125 / +0.875 / +1.125 / +0.125 / -0.125 | +0.375 / +6.375 / +2.125 / +11.375 / -0.375 / +5.375 | 2.66 / 2.75 | 0.472 / 0.414 | 18.7 | 440 |
| `t_p10` | -0.125 / +0.125 / -0.125 / +0.125 / +0.125 / +0.125 | +0.625 / +6.375 / +0.625 / +7.125 / +0.375 / +6.375 | 2.64 / 2.72 | 0.416 / 0.357 | 8.9 | 357 |

Every attempt meets the offset sigma, noise and standby rows. The systematic offset row holds only for the three precharged cores, `t_a7`, `t_pb6` and `t_p10`, and every history of `t_p10` reads within one bisection step (0.25 mV) of zero at every corner. The narrowed latch device moves the offset of `t_p10` by +6.25 mV to +7.0 mV at 85 C and by +0.25 mV to +0.75 mV at -40 C, so the fault leaves the ±2 mV row at the three 85 C corners. For `t_a7` the shift with the allowance reaches past 2 mV only at ss 85 C (+2.125 mV).

### Memory of the cores without a precharge

Without a precharge of `P` and `Q`, the level that each one starts an evaluation from is what the reset left of the last decision, and the offset after a history shows it. At ss -40 C, the search after four gates with `INP` at 1.2 V (armed) read +20.375 mV for `t_np` and +22.875 mV for `t_bt`, after one gate with the SPAD fired +6.125 mV for `t_np` and +4.875 mV for `t_nr`, and at ss 85 C after a decision of the same sign +10.625 mV for `t_np` (`build/study/NAME/runs/offset`, the `offset_HISTORY_mv` lines of each corner's `post.log`). With the pair's input at 1.2 V, `TAIL` follows `INP` up and cuts off the other side, whose drain then keeps its reset level through the evaluation, while the driven side's drain is pulled to ground. At the end of the next reset the two drains still differ, because they charge through the NMOS latch from outputs that the 0.42 um switches have not yet restored (probe of `t_np5` with two-finger output switches at ss 85 C, /tmp, not kept: `OUTP` 1.013 V and `OUTN` 1.088 V at the end of that reset). NMOS reset switches on `CLKB` (`t_nr`) and an NMOS equaliser (`t_eq5`) reduce the memory but leave 4.9 mV and -4.6 mV at ss -40 C. The precharge switches take `P` and `Q` to the rail through a fully on PMOS, which erases the history in one reset when they are strong enough for the pair. With 0.42 um switches, an 8/0.35 tail and a 16 um pair, the precharged core still read +1.6 mV after the armed history at ss -40 C, and with a 24 um pair +5.9 mV (sweeps in /tmp, not kept), which is why `t_p10` has 0.63 um switches.

### Energy split

At ff 85 C, from each attempt's decision run and its `energy_nodes` and `energy_input` runs. The phases add up to the bench's figure. The node sum holds `P` and `Q` at `VDD` for their capacitance in reset, which is their level only in a precharged core, so it reads 0.86 to 0.90 of the bench for the cores without a precharge.

| Attempt | Energy (fJ) | VDD in reset (fJ) | VDD in evaluation (fJ) | CLK (fJ) | Sum of C·V² over the nodes (fJ, part of the bench) | `INP` at 1.2 V (fJ) | `INP` at 0.2 V (fJ) |
|---|---|---|---|---|---|---|---|
| `t_a7` | 131.6 | 74.6 | 19.1 | 37.9 | 129.9 (0.987) | 146.0 | 104.7 |
| `t_np` | 112.9 | 58.2 | 21.0 | 33.8 | 101.1 (0.895) | 114.7 | 91.2 |
| `t_nr` | 125.8 | 66.4 | 22.6 | 36.9 | 108.9 (0.866) | 132.8 | 102.8 |
| `t_bt` | 117.4 | 61.9 | 21.5 | 34.0 | 114.0 (0.971) | 119.8 | 98.3 |
| `t_np5` | 127.8 | 77.1 | 20.4 | 30.3 | 110.2 (0.863) | 132.1 | 101.0 |
| `t_eq5` | 148.1 | 89.2 | 21.8 | 37.1 | 126.7 (0.856) | 160.0 | 118.6 |
| `t_pb6` | 160.4 | 104.2 | 18.2 | 38.0 | 186.6 (1.163) | 197.8 | 128.8 |
| `t_p10` | 190.2 | 113.7 | 18.7 | 57.7 | 189.1 (0.994) | 225.1 | 149.9 |

By node, `t_p10` at ff 85 C spends 38.2 fJ and 38.0 fJ on `P` and `Q` (25.9 fF and 25.7 fF, each swinging 1.23 V), 15.9 fJ and 15.7 fJ on `OUTP` and `OUTN` (17.4 fF and 17.2 fF, 0.77 V on average), 24.7 fJ on `TAIL` (52.5 fF, 0.39 V) and 56.5 fJ on `CLK` (33.3 fF), 189.1 fJ in all against the bench's 190.2 fJ (`build/study/t_p10/runs/energy_nodes/spec/energy_nodes/ff_85/post.log`). The same split of `t_a7` is 23.9 fJ and 23.7 fJ on `P` and `Q` (16.2 fF and 16.1 fF), 31.1 fJ on the outputs, 13.7 fJ on `TAIL` and 37.4 fJ on `CLK`, 129.9 fJ against 131.6 fJ. Most of the energy is the reset's recharge of `P`, `Q` and `TAIL`, whose capacitance grows with the pair, and the tail's gate on `CLK`. With `INP` held at 1.2 V the energy is 1.1 to 1.2 times the bench's figure, because the pair then runs at full current, and with `INP` at 0.2 V it is 0.78 to 0.84 times, because one side of the pair is off.

For `t_pb6`, whose well capacitance of 28.8 fF hangs on `TAIL`, the node sum reads 1.163 of the bench, because the lumped well capacitor is counted at its full swing, while the bench sees the charge that the well actually exchanges. That comparison is left unexplained beyond this.

### The double-tail comparator

A double-tail comparator was drawn from the library's primitives (`src/rastel/blocks/double_tail.py`): an NMOS input pair on a tail switched by `CLK`, its drains `DIP` and `DIN` precharged to `VDD` by PMOS switches, a second stage with a PMOS tail on `CLKB` and cross-coupled latch pairs, NMOS switches driven by `DIP` and `DIN` that hold the outputs low in reset, and a clock inverter. Both of its outputs are low in reset and one rises at the decision (`OUTP` when `INP` is above `INN`), the opposite of the pin table, so it runs on a bench of its own (`benches/sizing/decision_rise.sp`, five cycles with the 1 us stop as in the decision bench, settling to 0.9 `VDD`) and on the standby bench, with the allowance on each counterpart net (4 fF on `DIP`, `DIN`, `OUTP` and `OUTN`, 5 fF on `CLK`, 2 fF on each tail node and on `CLKB`). Its eight sizing points are in `benches/sizing/double_tail.toml`, run with `python3 benches/sizing/double_tail.py NAME` on 2026-12-21 into `build/checks/dt/NAME`.

With the clock stopped low, the second stage's tail node sits near ground, so the PMOS tail and the end dummies of the PMOS latch pair have the supply across them, and the standby row forces them to L = 0.6 um and longer. The point that held standby best with the least delay, `d8` (PMOS tail 2.5/0.75, PMOS latch 3.36/0.6), took 1406 ps at ss -40 C and 170.5 fJ at ff 85 C, with 38.4 nA of standby at ff 85 C. At tt 85 C, ss -40 C and ss 85 C its rising output had not passed 0.9 `VDD` when the clock fell. The least energy of the eight points was 150.7 fJ at ff 85 C (`d6`, 1733 ps at ss -40 C).

| Corner | Delay, worst of five cycles (ps) | Settled to 0.9 `VDD` (ps) | Energy, VDD + CLK (fJ) |
|---|---|---|---|
| tt -40 C | 1086 | 1877 | 138.3 (117.2 + 21.1) |
| tt 85 C | 1125 | not settled at the clock's fall | 155.0 (132.5 + 22.5) |
| ss -40 C | 1406 | not settled at the clock's fall | 124.5 (104.2 + 20.4) |
| ss 85 C | 1491 | not settled at the clock's fall | 137.7 (116.0 + 21.7) |
| ff -40 C | 874 | 1601 | 148.3 (126.3 + 22.0) |
| ff 85 C | 896 | 1879 | 170.5 (146.1 + 24.4) |

These are `d8` at all six corners (`build/checks/dt/d8`). With the PMOS latch at L = 0.35 um (`d5`, a bound, not a design) the delay was 1131 ps and the standby current 463 nA. Offset, noise and the history runs were not run on this candidate, because it misses delay, energy and settling by this much.

### Why the settled core

The study set the systematic offset with histories first, because a memory of tens of millivolts would make the counts depend on the photons of earlier gates. Only the precharged cores keep it, and of those only `t_p10` meets the delay limit with the allowance. It settles every decision 1 ns before the clock falls at every corner (785 ps at ss -40 C against the 1000 ps that leaves a counter 1 ns), as `t_pb6`, `t_np5` and `t_eq5` do and `t_a7` does not (1496 ps at ss -40 C). `t_pb6`, the precharged core with the pair's body on `TAIL`, took 615 ps with 160.4 fJ. A body-tied precharged core with a wider tail was not run. It would need the deep n-well pocket in the floorplan, which the compact floorplan of the next step can weigh. The price of `t_p10` is its energy, 153.7 fJ to 190.2 fJ, against 106.0 fJ to 131.6 fJ for `t_a7`, because `P` and `Q` of a 16 um pair swing the full supply in every decision and the 10 um tail is the main load on `CLK`.

### Energy: out of reach with the allowance

No candidate meets the energy row with the wiring allowance, whatever its sizes. The three topologies recorded for the row are:

- the precharged core, `t_a7`: 131.6 fJ at ff 85 C at 1004 ps (`t_p10`: 190.2 fJ at 570 ps);
- the core without a precharge of `P` and `Q`, `t_np`: 112.9 fJ at ff 85 C at 806 ps, with a systematic offset of +30.9 mV after histories;
- the double-tail comparator, `d6`: 150.7 fJ at ff 85 C at 1733 ps.

The NMOS-reset core `t_nr` spent 125.8 fJ. In the decision sweeps, the least energy of any core was 103 fJ at ff 85 C, for the core without a precharge with a 4/0.35 tail and an 8/0.35 pair, at 839 ps at ss -40 C (on the decision deck of four cycles, before the stop was added). Every StrongARM candidate spends at least 30 fJ on `CLK` and 58 fJ from `VDD` in the reset at ff 85 C.

## Sizing without the wiring allowance (a1 to a7)

This study came before the layout. Its netlists carry no wiring, and its decision bench had four cycles from the operating point, without the stop and the histories of the benches now.

### Attempts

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

#### Native input pair

`a5` is `a4` with the input pair made of nfet_03v3_nvt at its least L (6/0.5 per side), run with the decision bench at ss -40 C only. It took 847 ps against 671 ps for the LVT pair of `a4`, with 81.5 fJ at that corner against 62.9 fJ. As in the plan's hand netlist, the native pair is slower, so it was not pursued.

### The sizes of a6 at every corner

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

### Budget shares of a6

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

### Decision delay of a6

No attempt met 500 ps at ss together with the energy share, and none that kept the energy under the 100 fJ limit met even the 600 ps limit while a narrowed latch device could still move the offset by more than 2 mV. The three recorded attempts are `a1` (768 ps, 97.3 fJ, the plan's fast sizing), `a3` (506 ps, but 110.3 fJ and no latch left to narrow) and `a6` (841 ps, 86.1 fJ, settled).

The delay at ss -40 C is long for three reasons that the runs show:

- The LVT input pair sits at a 0.7 V common level with a threshold of about 0.6 V there, so the pair's current is small and P and Q take long to fall far enough for the NMOS latch to conduct. In the second cycle of `a6` at ss -40 C, Q reached 0.6 V 313 ps after the clock edge and OUTP half supply 840 ps after it (that run's deck rerun with these two measures added). A wider pair shortens this, but P and Q fall to ground in every decision, so their capacitance costs energy from VDD in proportion (`s2` to `s3` gave 52 ps for 7.3 fJ).
- A wider tail helps the same way and costs clock charge directly (`a6` to `s2` gave 48 ps for 5.3 fJ).
- The NMOS latch at the plan's 2/0.35 loads P, Q and the outputs. At the least width it is faster (`a4`, `a3`), but then the locked narrowed-latch fault has nothing to narrow. The fault was not made easier by a wider latch than the plan's.

Across the attempts the product of the ss -40 C delay and the ff 85 C energy lies between 50,000 and 75,000 ps·fJ, while 500 ps with 84 fJ needs 42,000. The bound `b3`, with every dummy removed from the fastest attempt, reached 476 ps only at 104.7 fJ. A faster core needs a change of topology, such as the double-tail comparator that the plan names as its fallback, rather than other sizes. The row stays on the pending list with its best figure and this record.

### After extraction: attempt a7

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
