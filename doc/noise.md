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

`S` sets the `trnoise` amplitude for a sample time of 25 ps, `NA = sqrt(S / (2 × 25 ps))`, and the expected sigma `σe = sqrt(S / (2 t_int))`, which is the white density averaged over the integration time. 400 decisions are then taken with the `trnoise` source in series with INP and INP's level stepped through 0, +1, −1, +2 and −2 times `σe` in turn, 80 decisions at each step. `trnoise` draws a new sequence in every transient. A decision ends when the outputs are 50 mV apart (the deck's `apartstop`), or else at the end of the run. It is high when OUTN lies below OUTP at the end. The split passes 50 mV long after the decision is taken: in 2400 decisions run on until one output fell below 0.2 V, no split went more than 7.4 mV the other way of its final sign (`doc/cross_checks.md`, the stop level). Until 2026-12-21 a decision ended when one output fell below 0.2 V, which at ss -40 C took 1.2 ns to 1.9 ns after the edge. The deck writes every decision to `noise_decisions.dat` and the count at each step to `noise_counts.dat`.

A condition met at the last time point of one run leaves ngspice's pause pending, and the next run then stops at its operating point. The deck takes such a run again. In a run at ss -40 C made before the deck did so, 4 of the 400 decisions stopped that way, and none did in the run below.

The post script fits `P(high) = Φ((x − μ) / σ)` to the counts by maximum likelihood (Fisher scoring on the intercept and slope of the probit). The pair's share is the fitted `σ`, and its standard error comes from the expected information at the optimum. `μ` is logged.

## Latch pairs

The latch devices conduct only after turn-on, and their gm rises and falls within each evaluation, so their noise is injected with a density that follows a decision. The bias run gives the common levels of P and Q and of OUTP and OUTN at 31 instants, 50 ps apart from the middle of the rising edge. At each instant the four nodes are held at those levels, with CLK at `vdd`, and `.noise` gives at 100 MHz the current density in the holder of OUTN and in the VDD source. The first carries the noise of the NMOS and the PMOS latch device on OUTN, and the second that of the two PMOS latch devices, which are alike. Half the VDD density is taken as each PMOS device's share, and the rest of the OUTN density as the NMOS device's share.

Four current sources lie across the latch devices on the comparator's own nets, from OUTN to P and from OUTP to Q for the NMOS pair and from VDD to OUTN and to OUTP for the PMOS pair. Each is a `trnoise` source of unit amplitude and 25 ps sample time multiplied by `sqrt(S(t) / (2 × 25 ps))`, with `S(t)` interpolated between the 31 instants by the time since the middle of the edge. The sources sit on the comparator's nets rather than on a copy built from the sub-cells, because a second core in the deck would double the time of every transient. The device currents are out of reach on those nets, so the density follows the bias run's node levels instead.

The latch noise is taken in 32 decisions at zero input, with the input's `trnoise` off. Each writes its split `v(outp) − v(outn)` on the 5 ps grid to `noise_latch_splits.dat`. The latch share is the standard deviation of the 32 splits at the reading instant defined below, divided by the input's gain there. Its standard error is the share over `sqrt(2 × 31)`.

## Referral to the input

Six noise-free decisions refer both the latch and the reset shares to the input: one at zero input, one at +40 µV, and four with a kick of 5 aC (5e-18 C) into P, Q, OUTP and OUTN in turn just after the reset switches open. Each writes its split on the 5 ps grid to `noise_referral.dat`. The input's gain is the split of the +40 µV decision less that of the zero-input decision, per volt. The reading instant is the first grid point after the middle of the rising edge at which this gain reaches 100. The latch is regenerating there and still linear, and the script checks that no read split exceeds 200 mV. Each kick's split less the zero-input split, per coulomb, is the node's gain `h`.

## Reset switches

In reset the four nodes are held at VDD with CLK low, and 1 V at 1 GHz on one holder at a time gives the charge per volt on each node. This is the capacitance matrix `C` of P, Q, OUTP and OUTN, whose symmetric part is used because MOS capacitances are not reciprocal. When the switches open, the charges on the nodes have the covariance `kT·C` of thermal equilibrium. The reset share is therefore `sqrt(kT · hᵀ C h)` divided by the input's gain, with `T` from the corner's temperature. The reset share has no statistical error.

## Total

`sigma_mv` is the root sum of squares of the three shares, and `sigma_error_mv` the standard errors of the pair and latch shares propagated through it.

## Results

The figures below come from one run of

    signoff sim signoff/cross_checks.toml noise --schematic --corner tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85 -j 6 --out build/checks/noise/bench_stop

on 2026-12-21, on `build/netlist/gated_comparator.spice` (sha256 46c37f69149e09d15894bca394e7bb997a4b685b3ec208109d10b0b343782cff). Each corner's log is `build/checks/noise/bench_stop/spec/noise/CORNER/post.log`. `trnoise` draws a new sequence in every run, so a second run gives other pair and latch shares.

| Corner | Pair (mV) | Latch (mV) | Reset (mV) | Total `sigma_mv` (mV) |
|---|---|---|---|---|
| tt -40 C | 0.343 ± 0.029 | 0.076 ± 0.010 | 0.081 | 0.361 ± 0.028 |
| tt 85 C | 0.616 ± 0.050 | 0.171 ± 0.022 | 0.155 | 0.658 ± 0.047 |
| ss -40 C | 0.320 ± 0.028 | 0.073 ± 0.009 | 0.070 | 0.335 ± 0.027 |
| ss 85 C | 0.532 ± 0.044 | 0.135 ± 0.017 | 0.139 | 0.567 ± 0.042 |
| ff -40 C | 0.360 ± 0.031 | 0.099 ± 0.013 | 0.095 | 0.385 ± 0.029 |
| ff 85 C | 0.628 ± 0.051 | 0.190 ± 0.024 | 0.167 | 0.677 ± 0.048 |

The row is met at every corner. The largest total, 0.677 mV at ff 85 C, lies 0.073 mV under the 0.75 mV target, 1.5 of its standard errors. The input pair carries 86 % to 91 % of the variance.

The run of 2026-12-20 with the earlier end of a decision (`build/checks/noise/superseded/bench_2026-12-20`) gave pair shares of 0.372, 0.425, 0.318, 0.523, 0.353 and 0.532 mV at the six corners in the order above. At tt 85 C and ff 85 C the two runs differ by 3.0 and 1.3 combined standard errors. The `noise_stop` check of 2026-12-21, which ends its decisions as that run did, fitted 0.542 mV and 0.478 mV there. The pair share at 85 C therefore spreads from run to run by about 1.5 to 2 times its standard error, which is the spread already seen in `doc/cross_checks.md` (trnoise against trrandom) and is not explained.

| Corner | `S` at 100 MHz (V²/Hz) | gm of the pair (µS) | `t_int` (ps) | `σe` (mV) | `NA` (mV) | Reading (ps) | Gain there |
|---|---|---|---|---|---|---|---|
| tt -40 C | 9.684e-17 | 429.5 | 254.6 | 0.436 | 1.392 | 695 | 101.3 |
| tt 85 C | 1.754e-16 | 425.2 | 223.5 | 0.626 | 1.873 | 640 | 100.4 |
| ss -40 C | 1.366e-16 | 293.9 | 384.6 | 0.421 | 1.653 | 1050 | 101.6 |
| ss 85 C | 2.226e-16 | 332.4 | 295.9 | 0.613 | 2.110 | 840 | 101.8 |
| ff -40 C | 7.256e-17 | 582.8 | 179.9 | 0.449 | 1.205 | 500 | 102.6 |
| ff 85 C | 1.417e-16 | 527.2 | 171.9 | 0.642 | 1.684 | 515 | 104.0 |

The gm is the gain of the `.noise` run, the difference of the holder currents per volt on INP. The fitted pair share is 0.76 to 0.98 of `σe` (`doc/cross_checks.md`). No decision ended with its outputs under 1 mV apart. These small-signal figures do not depend on how a decision ends, and the run of 2026-12-20 gave the same values.

In this run the latch shares at ss 85 C and ff 85 C lie 0.1 standard errors under those of the charge-kick check (`doc/cross_checks.md`). In the run of 2026-12-20 they lay under them by 3.1 and 4.0 standard errors, while three more runs of the ff 85 C deck gave 0.157, 0.199 and 0.203 mV (each about ± 0.02 mV) and a run of 128 latch decisions there gave 0.188 ± 0.012 mV, all within 1.8 standard errors of the check's 0.193 mV. These runs were made by hand in /tmp with ngspice from the bench run's `run.sp` and are not kept. The latch share is under a fifth of the total at every corner, so this moves `sigma_mv` by less than 0.02 mV.

The deck of commit a8c698b ran the 400 decisions in one transient of 401 clock cycles, with bench-only switches that equalized P, Q, OUTP and OUTN early in each reset. It gave 0.355 mV to 0.688 mV, and its `t_int` was 6 % to 9 % shorter than that of a decision that starts from the operating point. Both forms meet the row with room at every corner.

## Decision memory

At ss the reset switches do not bring the losing output level with the other within the 2 ns of reset, so in continuous operation each decision leans toward the one before it. The bench keeps this out of `sigma_mv`, because each of its decisions starts from the operating point. The memory was measured with the deck of commit a8c698b, in a copy with its equalizing switches left open (`build/checks/noise/memory/noise_memory.sp`), run with

    signoff sim build/checks/noise/memory/memory.toml noise --schematic --corner tt_m40,ss_85 -j 2 --out build/checks/noise/memory/run

on 2026-12-20. The counts of high decisions at 0, +1, −1, +2 and −2 times `σe` were these:

| Corner | `σe` (mV) | High of 80 at each step | Post script |
|---|---|---|---|
| tt -40 C | 0.451 | 33, 77, 5, 79, 1 | 0.336 ± 0.028 mV |
| ss 85 C | 0.645 | 34, 39, 32, 59, 32 | stopped, a referral split of 1024 mV at 1455 ps |

At ss 85 C the decisions hardly follow inputs of ±1.3 mV, so the memory there amounts to more than a millivolt at the input. At tt -40 C it is too small to show against the standard error. The memory belongs to the comparator in continuous operation at this clock period, not to its noise, and no row covers it.

## Cost

Each corner's deck and post script were timed in a folder of their own (`build/checks/noise/cost_stop/CORNER`) with `/usr/bin/time`, from the `run.sp` and `cells.spice` of the run above, two corners at a time on the otherwise idle 8-core machine, on 2026-12-21. `trnoise` draws anew, so these runs gave other pair and latch shares (`sigma_mv` 0.332 mV to 0.676 mV), and only their times are used.

| Corner | ngspice, wall (s) | ngspice, processor (s) | Post script, processor (s) |
|---|---|---|---|
| tt -40 C | 23.7 | 23.6 | 0.25 |
| tt 85 C | 22.6 | 22.6 | 0.26 |
| ss -40 C | 28.5 | 28.5 | 0.28 |
| ss 85 C | 22.6 | 22.6 | 0.26 |
| ff -40 C | 16.8 | 16.8 | 0.27 |
| ff 85 C | 18.1 | 18.1 | 0.26 |

The six corners take 132 s of processor time against the 180 s (3 min) that the plan's CI budget gives the noise bench, and the slowest corner, ss -40 C, takes 28.5 s against its sixth of 30 s. The plan's own count, 400 decisions at 0.053 s and a model load of 5.6 s, comes to 26.8 s a corner; ss -40 C is 1.7 s over that count and the other five are under it. The 400 decisions take about 85 % of each run. At ss -40 C they cost 0.06 s each, about 240 time points at 0.25 ms a point, because the latch there regenerates slowly (the input's gain reaches 100 only 1050 ps after the edge).

The decks before this one cost more: ending each decision when one output fell below 0.2 V, the six corners took 187 s (`build/checks/noise/cost`, 2026-12-20, two corners at a time beside another worker's layout runs; 41 s at ss -40 C), and the deck of commit a8c698b, which ran the decisions in one transient of 401 clock cycles at a 5 ps step, took 132 s to 173 s at each corner. The same ss -40 C deck timed alone on the idle machine on 2026-12-21 took 39.2 s with the old end and 3.6 s without its decisions. KLU in place of ngspice's default solver and Gear integration in place of the trapezoid rule were timed on 40 decisions at ss -40 C and saved nothing.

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
