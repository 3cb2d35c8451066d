# Comparator testbenches

The testbenches of `gated_comparator` are plain ngspice decks in `benches/`. Each instantiates the block as `xdut inp inn clk outp outn vdd 0 gated_comparator`, takes its supply from `{vdd}` and its conditions from the corner parameters `vref`, `overdrive`, `cload`, `tedge` and `tgate` of the locked limits file, and puts `cload` on each output. signoff supplies the models, the temperature, the mismatch seed and the comparator's netlist, and runs each deck in a folder of its own. A deck writes its waveforms or search steps to files there, and `benches/post.py` reads them and prints the figures as `name = number`.

| Bench | Deck | Figures | Method |
|---|---|---|---|
| `decision` | `benches/decision.sp` | `delay_ps`, `settled_ps`, `energy_fj`, `aperture_ps` | four gate cycles with `INP` at `vref` + `overdrive` in the first and third and at `vref` - `overdrive` in the second and fourth, a fifth at `vref` - `overdrive` after the clock has stayed low for 1 us, then a search for the aperture |
| `offset` | `benches/offset.sp` | `offset_mv`, and without mismatch one figure for each search (below) | a bisection of `INP` - `INN` about `vref` over ±64 mV in nine steps to 0.25 mV from the operating point, and without mismatch again after each of six histories |
| `standby` | `benches/standby.sp` | `current_na`, `current_high_na` | two decisions, the clock stopped low, then the same with the clock stopped high |
| `noise` | `benches/noise.sp` | `sigma_mv`, `sigma_error_mv` | the input pair's noise density from `.noise`, 400 decisions with a `trnoise` source of that density on `INP`, a Gaussian fit, and the latch and reset shares added by root sum of squares (`doc/noise.md`) |
| `gating` | `benches/gating.sp` | `gate_errors`, `left_out`, `aperture_ps` | the SPAD on `INP` fires at a fixed instant while 60 gate edges are placed about it, and each decision is judged against the node at the edge plus the aperture measured with the SPAD's own fall (`doc/gating.md`) |
| `kickback` | `benches/kickback.sp` | `kickback_mv` | the SPAD armed on `INP`, and the node floating near `vdd` or near `vref`, through one decision (`doc/kickback.md`) |

The SPAD is the behavioural subcircuit `spad_pixel` of `benches/spad.sp`, after the vertical p-well/deep-n-well SPAD and pixel circuit of A Multi-Parametric Microwave-Optical Biomolecular Sensor (sections 3.2 and 3.3). Its cathode `k`, the quench node, holds its charge on `cj` (50 fF by default). Once `trig` rises above half supply, an avalanche branch of `rav` (1 kohm) to the breakdown level `vdd` - `vexcess` (1 V of excess bias) discharges it. The pixel's precharge PMOS (gate `arm_b`) and active quencher (gate `quench`) are kit devices in the same subcircuit. The SPAD and the pixel devices belong to the testbenches and never to a signed-off cell. A deck includes the model with `.include $ROOT/benches/spad.sp`, which signoff inlines.

The clock is a pulse of period `tgate` with 0 % to 100 % edges of `tedge`/0.8, low for the first half of each period (reset) and high for the second (evaluation). Transients use a 5 ps step, because a 1 ps step stopped with "timestep too small" at the falling clock edge. The same pulse clock also stopped at its eighth falling edge with a 5 ps step in a run of 384 cycles, so the long ramp of the offset cross-check drives the clock from a behavioural source with the same edges. The benches here run at most four cycles with the pulse source, except the offset bench after a history, which runs five.

The decision bench draws the same edges with a PWL source, because after its fourth period the clock stays low for `tidle` (1 us) before a fifth. A 5 ps step through that stretch costs 200000 points, and such a run stopped with "timestep too small" at the fifth falling edge at ss -40 C. The deck therefore stops the transient at 4.5 `tgate`, sets `nostepsizelimit` so that the truncation error alone sets the step through the stretch, and stops again at the start of the fifth period to unset it. ngspice reads the limit afresh at each `resume`, and every clock edge is taken at 5 ps in a run of about 4500 points. At ss -40 C the fifth decision read within 0.005 ps of a run with the 5 ps step held throughout.

## Figures

`delay_ps` is the worst of the five cycles, each from the clock's rise through half supply to the fall of the output that must fall through half supply (`OUTN` when `INP` is above `INN`, `OUTP` otherwise). A cycle in which the other output falls, or in which the right one does not fall before the clock does, stops the script with no figure.

The first decision and the one after the stop both start from rest, so the fifth keeps the fourth's sign and the two take opposite signs. An alternating fifth would have repeated the first one's sign, and neither decision from rest would have had `OUTP` falling, which is the slower sign of the present comparator. At ss -40 C the fifth decision with `OUTP` falling took 719.7 ps, against 700.7 ps in alternation and 643.2 ps with `OUTN` falling after the same stop.

`settled_ps` is the worst over the five cycles of the time from the clock's rise through half supply until the output that must fall is below 0.1 `vdd` (0.12 V) and stays below it until the clock falls through half supply. A cycle whose output is not below that level when the clock falls reads as the time from the rise to the fall (2000 ps with `tgate` of 4 ns), a lower bound, and the script names that cycle on stderr. The script's messages number the cycles from 0, and cycle 4 is the one after the stop.

`energy_fj` is the energy per decision over two whole cycles, from the second to the fourth rise of the clock: `vdd` times the charge that the supply delivers, plus `vdd` times the charge that the `CLK` source delivers while its current is positive, divided by two. The charge that the clock source takes back on its falling edge is not credited, because a CMOS clock driver returns it to ground. `energy_shares` gives the two parts apart. The two readings that must not be used, the clock's charge over whole cycles with both signs and between its half-supply crossings, are kept as `clock_charge_both_signs` and `clock_charge_between_crossings` for the tests that show them reading low.

`aperture_ps` is the latest instant after the clock edge at which reversing the input still turns the decision over. The input starts at `vref` + `overdrive` and steps to `vref` - `overdrive` at `tflip` after the edge. The search tries 0 ps, where the decision must follow the reversal, and 1000 ps, where it must not, and then halves the interval eight times to 3.9 ps.

`offset_mv` is the signed differential input at which the decision changes. Each step is one reset and one evaluation, read at 3.9 ns into the period. A step that reads `OUTN` low found the input above the trip point. The sign of `v(outp)` - `v(outn)` is the decision, because near the trip point the latch can still be resolving when it is read, and a split under 1 mV is no decision. No decision is accepted in two cases. At exactly zero input a circuit without mismatch is balanced, so either answer is right. At any other step a latch still metastable at the reading had its input at the trip point, within what it resolves in one evaluation. The deck then goes on by the sign of the split, so the later steps close in on that input, and the post script accepts the step when the search ends within one last step (0.25 mV) of it. A second step without a decision, or a search that ends farther from it, stops the post script with no figure. Until 2026-12-21 every step without a decision stopped it, and one of the 240 mismatch runs on the schematic at ss -40 C, and 9 on the extracted comparator, gave no value for that reason. A search that reads the same way in all nine steps stops with no figure, because the trip point then lies at or past the edge of the range.

Without mismatch the search is repeated after each history in the table below. Every run of a step starts from the operating point. `INP` stays at the history's level for its gates with `INN` at `vref`. 50 ps after the clock falls through half supply both move, `INP` to `vref` plus half the step's input and `INN` to `vref` less half of it, as in the search from the operating point, so the step's reset and evaluation are the last cycle of the run. `offset_mv` is then the offset of largest magnitude, with its sign, over the seven searches. Where magnitudes are equal the earlier search in the table counts, so a history counts only when it reads larger than the search from the operating point. Each search is also printed under its own name. With mismatch only the search from the operating point runs, and `offset_mv` is its offset.

| Figure | Run before the step |
|---|---|
| `offset_op_mv` | none, the search from the operating point |
| `offset_fired1_mv` | one gate with `INP` at `vdd` - 1 V (0.2 V, SPAD fired) |
| `offset_fired2_mv` | two such gates |
| `offset_fired4_mv` | four such gates |
| `offset_armed4_mv` | four gates with `INP` at `vdd` (armed) |
| `offset_same_mv` | one decision with `INP` at `vref` ± `overdrive`, of the sign of the step's input (positive at zero input) |
| `offset_other_mv` | one such decision of the other sign |

The deck reads `MC_MM_SWITCH` from a source after the first search, because the control section cannot read a parameter, and writes it to `offset_mismatch.dat`. The post script stops with no figure when that file is missing or holds anything but 0 or 1, and, when it holds 0, when a history's file is missing or does not hold nine steps. `tests/test_offset_history.py` holds its tests of the histories.

A step after a history changes the input with `alter` and needs no `reset`, which costs about as much as a cycle at 5 ps. While the history's gates run, the 5 ps limit is lifted (`nostepsizelimit`) so that the truncation error alone sets the step, and it returns 0.2 ns before the clock falls into the step's reset. At ss -40 C, with 18 bisection steps instead of nine, the seven searches read within 4 µV of the same runs held at 5 ps throughout, on the comparator, with 1 fF more on `OUTP` (about -2.1 mV), and on a copy without the precharge of `P` and `Q` (histories from -0.32 mV to 0.31 mV). Lifting the limit through most of the step's reset as well moved that copy's histories by up to 5.2 mV. On the schematic a run without mismatch took 10.8 s to 15.9 s against 2.6 s to 2.9 s for the search alone, while a run with mismatch costs what it did before the histories were added.

`current_na` and `current_high_na` are the mean supply currents from 100 ns after the last clock edge to the end of the run, 260 ns after the start. A window under 50 ns stops the script.

`benches/post.py` replays every search from its recorded steps and stops with status 1, printing no figure, on a missing, short or garbled file, a step that is not the midpoint of the last interval, or a decision flag that disagrees with the recorded voltages. `tests/test_post.py` holds its tests, and `tests/test_decision_settle.py` those of the five-cycle run and of `settled_ps`.

## Runs outside sign-off

`signoff/cross_checks.toml` lists the three benches again beside the decks of the cross-checks in `benches/checks/`, for `signoff sim` by hand (`doc/cross_checks.md`). `scripts/sizing.py` runs the benches on each attempt of the sizing study (`doc/sizing.md`). Beside them the topology study runs `benches/checks/energy_input.sp` (`energy_input`), which holds `INP` at 1.2 V and then at 0.2 V through four gate cycles and prints `energy_armed_fj` and `energy_fired_fj` by the decision bench's energy rule, with the least level of each output in the counted cycles so that a run in which no decision was made can be seen. The double-tail candidate of that study runs on `benches/sizing/decision_rise.sp`, the decision bench's counterpart for outputs that rise at the decision, listed in `signoff/double_tail_study.toml`.
