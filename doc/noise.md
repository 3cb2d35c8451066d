# Input-referred noise of the gated comparator

The `noise` bench reports `sigma_mv`, the standard deviation of the comparator's input-referred noise, which the locked row `noise_sigma` holds to at most 1.0 mV at every corner. The design target is 0.75 mV, because the figure's standard error is about 8 %. The figure is the root sum of squares of three shares: the input pair's noise, found from 400 decisions with `trnoise` on INP, the thermal noise of the NMOS and PMOS latch pairs, and the kT/C noise that the reset switches leave on P, Q, OUTP and OUTN. The tail switch is left out, because its noise moves P and Q together and the decision depends only on their difference.

| Bench | Deck | Post script | Figures |
|---|---|---|---|
| `noise` | `benches/noise.sp` | `benches/noise_post.py` | `sigma_mv`, `sigma_error_mv` |

The post script also prints each share under its own name (`pair_mv`, `pair_error_mv`, `latch_mv`, `latch_error_mv`, `reset_mv`) and logs the quantities behind them in `post.log`.

## Conditions

Every transient of the deck is one decision of its own. It starts from the operating point with CLK low, where the reset switches hold P, Q, OUTP and OUTN at VDD, so every decision starts from the same state and none leans toward the one before it. CLK then rises with the corner's edge (`tedge` from 10 % to 90 %), its middle at 40 ps, and a run ends at the latest 1.897 ns after that, 103.3 ps before the clock would fall at the corner's period `tgate`. The deck instantiates the comparator as the other benches do, with `cload` on each output and INN at `vref`.

The `trnoise` sources, even at zero amplitude, make ngspice stop at every 25 ps sample and restart with a short step, so a run costs about 4.7 time points per sample whatever the circuit does. A run is therefore as short as the decision allows. Transients take a 25 ps ceiling on the step and write a 5 ps grid. Runs end 3.3 ps off the 25 ps grid, and the charge kicks below start 12.95 ps after a grid point, because a run that ended on the grid stopped with "timestep too small".

For the small-signal runs, voltage sources hold P, Q, OUTP and OUTN through resistors of 1 mΩ. The resistors are noiseless, and every transient takes them at 1e15 Ω.

## Input pair

A noise-free decision at zero input gives the bias. The latch turns on when the common level of OUTP and OUTN falls through 0.98 `vdd` after the edge, and the integration time `t_int` runs from the middle of the edge to turn-on. For `.noise`, CLK is held at `vdd`, INP and INN at `vref`, and P, Q, OUTP and OUTN at the common level of P and Q at turn-on. The latch is then off, and TAIL settles at its level in evaluation. The output is the difference of the currents in the holders of P and Q, and the input is INP. The input-referred density `S` is read at 100 MHz. At 1 MHz it is 5 % to 13 % higher at every corner of the run below, so the flicker part at 100 MHz is near 0.1 % of the white part.

`S` sets the `trnoise` amplitude for a sample time of 25 ps, `NA = sqrt(S / (2 × 25 ps))`, and the expected sigma `σe = sqrt(S / (2 t_int))`, which is the white density averaged over the integration time. 400 decisions are then taken with the `trnoise` source in series with INP and INP's level stepped through 0, +1, −1, +2 and −2 times `σe` in turn, 80 decisions at each step. `trnoise` draws a new sequence in every transient. A decision ends when the outputs are 20 mV apart (the deck's `apartstop`), or else at the end of the run. It is high when OUTN lies below OUTP at the end. The split passes 20 mV after the decision is taken: in 2400 decisions on the schematic and 2400 on the extracted netlist, each run on until one output fell below 0.2 V, no split went more than 7.7 mV the other way of its final sign (`doc/cross_checks.md`, End of a decision). That holds for the bench's own inputs, a few times `σe`. Early in a decision the split swings the wrong way by about 3 mV for each millivolt of input, so a larger input can pass a fixed level the wrong way first. Until 2026-12-21 a decision ended when one output fell below 0.2 V, which at ss -40 C took 1.2 ns to 1.9 ns after the edge, and from then on for a while when the outputs were 50 mV apart. The deck writes every decision to `noise_decisions.dat` and the count at each step to `noise_counts.dat`.

A condition met at the last time point of one run leaves ngspice's pause pending, and the next run then stops at its operating point. The deck takes such a run again. In a run at ss -40 C made before the deck did so, 4 of the 400 decisions stopped that way, and none did in the run below.

The post script fits `P(high) = Φ((x − μ) / σ)` to the counts by maximum likelihood (Fisher scoring on the intercept and slope of the probit). The pair's share is the fitted `σ`, and its standard error comes from the expected information at the optimum. `μ` is logged.

## Latch pairs

The latch devices conduct only after turn-on, and their gm rises and falls within each evaluation, so their noise is injected with a density that follows a decision. The bias run gives the common levels of P and Q and of OUTP and OUTN at 31 instants, 50 ps apart from the middle of the rising edge. At each instant the four nodes are held at those levels, with CLK at `vdd`, and `.noise` gives at 100 MHz the current density in the holder of OUTN and in the VDD source. The first carries the noise of the NMOS and the PMOS latch device on OUTN, and the second that of the two PMOS latch devices, which are alike. Half the VDD density is taken as each PMOS device's share, and the rest of the OUTN density as the NMOS device's share.

Four current sources lie across the latch devices on the comparator's own nets, from OUTN to P and from OUTP to Q for the NMOS pair and from VDD to OUTN and to OUTP for the PMOS pair. Each is a `trnoise` source of unit amplitude and 25 ps sample time multiplied by `sqrt(S(t) / (2 × 25 ps))`, with `S(t)` interpolated between the 31 instants by the time since the middle of the edge. The sources sit on the comparator's nets rather than on a copy built from the sub-cells, because a second core in the deck would double the time of every transient. The device currents are out of reach on those nets, so the density follows the bias run's node levels instead.

The latch noise is taken in 32 decisions at zero input, with the input's `trnoise` off. Each writes its split `v(outp) − v(outn)` on the 5 ps grid to `noise_latch_splits.dat`. The latch share is the standard deviation of the 32 splits at the reading instant defined below, divided by the input's gain there. Its standard error is the share over `sqrt(2 × 31)`.

## Referral to the input

Six noise-free decisions refer both the latch and the reset shares to the input: one at zero input, one at +40 µV, and four with a kick of 5 aC (5e-18 C) into P, Q, OUTP and OUTN in turn just after the reset switches open. Each writes its split on the 5 ps grid to `noise_referral.dat`. The input's gain is the split of the +40 µV decision less that of the zero-input decision, per volt. The reading instant is the first grid point after the middle of the rising edge at which this gain reaches 100, which the runs must reach within 1.85 ns of the edge. On the extracted comparator at ss -40 C the gain reaches 100 only 1615 ps after the edge, so the runs were lengthened from 1.5 ns on 2026-12-21. The latch is regenerating there and still linear, and the script checks that no read split exceeds 200 mV. Each kick's split less the zero-input split, per coulomb, is the node's gain `h`.

## Reset switches

In reset the four nodes are held at VDD with CLK low, and 1 V at 1 GHz on one holder at a time gives the charge per volt on each node. This is the capacitance matrix `C` of P, Q, OUTP and OUTN, whose symmetric part is used because MOS capacitances are not reciprocal. When the switches open, the charges on the nodes have the covariance `kT·C` of thermal equilibrium. The reset share is therefore `sqrt(kT · hᵀ C h)` divided by the input's gain, with `T` from the corner's temperature. The reset share has no statistical error.

## Total

`sigma_mv` is the root sum of squares of the three shares, and `sigma_error_mv` the standard errors of the pair and latch shares propagated through it.

## Results

The figures below come from one run of

    signoff sim signoff/cross_checks.toml noise --schematic --corner tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85 -j 4 --out build/checks/noise/bench_a7

on 2026-12-21, on `build/netlist/gated_comparator.spice` with the sizes of attempt a7, the reset row's equalising switches and the tied end columns (sha256 15fbc488edf3b26c04f7f95252ec7c3422c8e2d624254c960624011f287c9073). Each corner's log is `build/checks/noise/bench_a7/spec/noise/CORNER/post.log`. `trnoise` draws a new sequence in every run, so a second run gives other pair and latch shares.

| Corner | Pair (mV) | Latch (mV) | Reset (mV) | Total `sigma_mv` (mV) |
|---|---|---|---|---|
| tt -40 C | 0.304 ± 0.026 | 0.060 ± 0.008 | 0.075 | 0.319 ± 0.025 |
| tt 85 C | 0.528 ± 0.043 | 0.141 ± 0.018 | 0.136 | 0.563 ± 0.040 |
| ss -40 C | 0.274 ± 0.024 | 0.058 ± 0.007 | 0.065 | 0.288 ± 0.023 |
| ss 85 C | 0.529 ± 0.043 | 0.125 ± 0.016 | 0.126 | 0.558 ± 0.041 |
| ff -40 C | 0.377 ± 0.031 | 0.075 ± 0.010 | 0.086 | 0.394 ± 0.029 |
| ff 85 C | 0.526 ± 0.043 | 0.165 ± 0.021 | 0.143 | 0.569 ± 0.040 |

The row is met at every corner. The largest total, 0.569 mV at ff 85 C, lies 0.181 mV under the 0.75 mV target, 4.5 of its standard errors. The input pair carries 86 % to 92 % of the variance. On the extracted netlist the same bench gave 0.231 mV to 0.402 mV in the run `build/checks/extracted/resize` (`doc/gated_comparator.md`); the extracted comparator integrates longer before its latch turns on, which averages the pair's white noise over more time.

| Corner | `S` at 100 MHz (V²/Hz) | gm of the pair (µS) | `t_int` (ps) | `σe` (mV) | `NA` (mV) | Reading (ps) | Gain there |
|---|---|---|---|---|---|---|---|
| tt -40 C | 7.423e-17 | 565.9 | 254.6 | 0.382 | 1.219 | 580 | 102.3 |
| tt 85 C | 1.319e-16 | 570.9 | 220.2 | 0.547 | 1.624 | 545 | 101.9 |
| ss -40 C | 1.052e-16 | 386.7 | 384.1 | 0.370 | 1.451 | 855 | 102.1 |
| ss 85 C | 1.668e-16 | 450.5 | 289.4 | 0.537 | 1.826 | 700 | 102.4 |
| ff -40 C | 5.553e-17 | 766.2 | 180.9 | 0.392 | 1.054 | 425 | 101.7 |
| ff 85 C | 1.071e-16 | 701.2 | 170.8 | 0.560 | 1.463 | 445 | 105.0 |

The gm is the gain of the `.noise` run, the difference of the holder currents per volt on INP. At 1 MHz the density is 5 % to 13 % higher than at 100 MHz. The fitted pair share is 0.74 to 0.99 of `σe` (`doc/cross_checks.md`). No decision ended with its outputs under 1 mV apart. The latch shares lie within one standard error of the charge-kick check at the three corners where it was run.

### Earlier runs

With the sizes of a6 and no equalising switches (sha256 46c37f69…cff), the bench gave 0.331 mV to 0.572 mV on 2026-12-20 with decisions that ended when one output fell below 0.2 V (`build/checks/noise/superseded/bench_2026-12-20`) and 0.335 mV to 0.677 mV on 2026-12-21 with the 50 mV end (`build/checks/noise/superseded/bench_stop_2026-12-21_50mv`). Their pair shares at tt 85 C, 0.425 mV and 0.616 mV, differ by 3.0 combined standard errors, and the `noise_stop` check of that netlist fitted 0.542 mV there. The pair share at 85 C spread from run to run by about 1.5 to 2 times its standard error in those runs, which is the spread seen in `doc/cross_checks.md` (trnoise against trrandom) and is not explained.

In the run of 2026-12-20 the latch shares at ss 85 C and ff 85 C lay under those of the charge-kick check by 3.1 and 4.0 standard errors, while three more runs of the ff 85 C deck gave 0.157, 0.199 and 0.203 mV (each about ± 0.02 mV) and a run of 128 latch decisions there gave 0.188 ± 0.012 mV, all within 1.8 standard errors of the check's 0.193 mV. These runs were made by hand in /tmp with ngspice from the bench run's `run.sp` and are not kept. The latch share is under a fifth of the total at every corner, so this moved `sigma_mv` by less than 0.02 mV.

The deck of commit a8c698b ran the 400 decisions in one transient of 401 clock cycles, with bench-only switches that equalized P, Q, OUTP and OUTN early in each reset. It gave 0.355 mV to 0.688 mV, and its `t_int` was 6 % to 9 % shorter than that of a decision that starts from the operating point.

## Decision memory

Until 2026-12-21 the reset switches alone precharged P, Q, OUTP and OUTN, and at ss they did not bring the losing output level with the other within the 2 ns of reset, so in continuous operation each decision leaned toward the one before it. `reset_switches` now holds two more switches on `CLK`, EPQ from P to Q and EOUT from OUTN to OUTP, in the places of the off dummies that stood between the partners, so that every difference is shorted out while the clock is low. The bench keeps any such memory out of `sigma_mv` anyway, because each of its decisions starts from the operating point.

The memory was measured with the deck of commit a8c698b, which runs 401 clock cycles in one transient, in a copy with its bench-only equalizing switches left open (`build/checks/noise/memory/noise_memory.sp`), run with

    signoff sim build/checks/noise/memory/memory.toml noise --schematic --corner tt_m40,ss_85 -j 2 --out build/checks/noise/memory/run

on 2026-12-20 without the equalizing switches in the comparator, and again on 2026-12-21 with them (`--out build/checks/noise/memory/run_equaliser`). The counts of high decisions at 0, +1, −1, +2 and −2 times `σe` were these:

| Corner | Comparator | `σe` (mV) | High of 80 at each step |
|---|---|---|---|
| tt -40 C | reset switches only | 0.451 | 33, 77, 5, 79, 1 |
| tt -40 C | with EPQ and EOUT | 0.415 | 43, 71, 13, 80, 0 |
| ss 85 C | reset switches only | 0.645 | 34, 39, 32, 59, 32 |
| ss 85 C | with EPQ and EOUT | 0.592 | 38, 72, 12, 80, 0 |

Without the equalizing switches the decisions at ss 85 C hardly followed inputs of ±1.3 mV, so the memory there amounted to more than a millivolt at the input. With them they follow the input as they do at tt -40 C. The post script of that deck no longer reads the current file formats, so only the counts in `noise_counts.dat` were read from the second run.

## Cost

Each corner's deck was timed in a folder of its own (`build/checks/noise/cost_a7s20/CORNER`) with `/usr/bin/time`, from the `run.sp` and `cells.spice` of the run `build/checks/noise/bench_a7`, two corners at a time on the otherwise idle 8-core machine, on 2026-12-21. `trnoise` draws anew, so these runs gave other pair and latch shares, and only their times are used. The post script takes 0.2 s to 0.3 s of processor time at each corner.

| Corner | ngspice, wall (s) | ngspice, processor (s) |
|---|---|---|
| tt -40 C | 25.5 | 24.9 |
| tt 85 C | 25.0 | 24.5 |
| ss -40 C | 27.7 | 27.4 |
| ss 85 C | 27.5 | 26.8 |
| ff -40 C | 24.6 | 23.8 |
| ff 85 C | 20.9 | 20.2 |

The six corners take 148 s of processor time against the 180 s (3 min) that the plan's CI budget gives the noise bench, and the slowest, ss -40 C, takes 27.4 s against its sixth of 30 s. The plan's own count, 400 decisions at 0.053 s and a model load of 5.6 s, comes to 26.8 s a corner, which ss -40 C and ss 85 C exceed by 0.6 s and by 0.03 s. The 400 decisions take about three quarters of each run; at ss -40 C a decision costs about 0.25 ms for each of its time points. These times are of the schematic netlist, as the plan's are, and the bench costs more on the extracted one.

The same decks with the 50 mV end took 164 s in all and 35.2 s at ss -40 C (`build/checks/noise/cost_a7`), because the split passes 50 mV about 0.3 ns later there. With the netlist of a6 they took 132 s in all and 28.5 s at ss -40 C (`build/checks/noise/cost_stop`); the longer referral runs (1.85 ns against 1.5 ns) and the equalising switches cost about 3 s of that difference at ss -40 C. Ending each decision when one output fell below 0.2 V, the six corners took 187 s (`build/checks/noise/cost`, 2026-12-20, two corners at a time beside another worker's layout runs; 41 s at ss -40 C), and the deck of commit a8c698b, which ran the decisions in one transient of 401 clock cycles at a 5 ps step, took 132 s to 173 s at each corner. KLU in place of ngspice's default solver and Gear integration in place of the trapezoid rule were timed on 40 decisions at ss -40 C and saved nothing.

## Failure conditions

`benches/noise_post.py` stops with status 1 and prints no figure if any of these holds:

- A file is missing, empty or garbled, or `SIGNOFF_TEMP` or `SIGNOFF_VDD` is missing.
- The decisions are not 400 in order at the steps 0, +1, −1, +2 and −2 times `σe` to the printed six digits, or the counts disagree with them.
- A step holds no decisions or other than 80.
- Every decision reads the same way at every step.
- More than 4 decisions end with their outputs under 1 mV apart.
- The fit does not converge in 50 iterations, loses its information or gives a negative slope.
- The input's gain never reaches 100 before the end of the run, a read split exceeds 200 mV, or the latch run's splits spread by less than 1 µV.
- A referral or latch run is missing, repeated or unknown, or holds other than one point for each 5 ps of the run, the clock edge lies off that grid, or a capacitance in reset is not positive.

`tests/test_noise_post.py` holds its tests.
