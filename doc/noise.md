# Input-referred noise of the gated comparator

The `noise` bench reports `sigma_mv`, the standard deviation of the comparator's input-referred noise, which the locked row `noise_sigma` holds to at most 1.0 mV at every corner. The design target is 0.75 mV, because the figure's standard error is about 8 %. The figure is the root sum of squares of three shares: the input pair's noise, found from 400 decisions with `trnoise` on INP, the thermal noise of the NMOS and PMOS latch pairs, and the kT/C noise that the reset switches leave on P, Q, OUTP and OUTN. The tail switch is left out, because its noise moves P and Q together and the decision depends only on their difference.

| Bench | Deck | Post script | Figures |
|---|---|---|---|
| `noise` | `benches/noise.sp` | `benches/noise_post.py` | `sigma_mv`, `sigma_error_mv` |

The post script also prints each share under its own name (`pair_mv`, `pair_error_mv`, `latch_mv`, `latch_error_mv`, `reset_mv`) and logs the quantities behind them in `post.log`.

## Conditions

The deck instantiates the comparator as the other benches do, with `cload` on each output and INN at `vref`. CLK is a behavioural source with the edges of the pulse clock in `benches/offset.sp`, because the pulse source stopped long runs at its eighth falling edge. Every transient uses a 5 ps step. The `trnoise` sources, even at zero amplitude, shorten the steps to about 3 ps on average (527353 time points over the 1604 ns of the decisions at tt -40 C). The breakpoints of the deck's other sources lie off the 25 ps grid of the `trnoise` samples and off the time points that ngspice places after each sample, at 0.5 ps to 22.5 ps, so the input steps and the switches below start 1.7 ps late. Breakpoints on that grid and 12.5 ps off it stopped runs at ff and ss with "timestep too small".

Bench-only switches of 100 Ω pull P, Q, OUTP and OUTN to VDD from 51.7 ps to 261.7 ps after the middle of every falling clock edge, so that every decision starts from the same state. The reset switches alone leave the losing output below the other at the next rising edge at ss, and that memory of the last decision would otherwise be counted as noise (see Decision memory below). The real reset switches are on for the remaining 1.7 ns of each reset, so they still set the noise sampled at the rising edge.

For the small-signal runs, voltage sources hold P, Q, OUTP and OUTN through resistors of 1 mΩ. The resistors are noiseless and are set to 1e15 Ω in every transient.

## Input pair

A noise-free run of three cycles at zero input gives the bias. The latch turns on when the common level of OUTP and OUTN falls through 0.98 `vdd` after the third rising edge, and the integration time `t_int` runs from the middle of that edge to turn-on. For `.noise`, CLK is held at `vdd`, INP and INN at `vref`, and P, Q, OUTP and OUTN at the common level of P and Q at turn-on. The latch is then off, and TAIL settles at its level in evaluation. The output is the difference of the currents in the holders of P and Q, and the input is INP. The input-referred density `S` is read at 100 MHz. At 1 MHz it is 5 % to 13 % higher at every corner of the run below, so the flicker part at 100 MHz is near 0.1 % of the white part.

`S` sets the `trnoise` amplitude for a sample time of 25 ps, `NA = sqrt(S / (2 × 25 ps))`, and the expected sigma `σe = sqrt(S / (2 t_int))`, which is the white density averaged over the integration time. After a warm-up cycle, 400 decisions are taken with the `trnoise` source in series with INP and the input stepped through 0, +1, −1, +2 and −2 times `σe` in turn, 80 decisions at each step. The step changes a quarter period into each cycle, in the middle of reset. Each decision is read 100 ps before the middle of the falling clock edge, and it is high when OUTN lies below OUTP. The deck writes every decision to `noise_decisions.dat` and the count at each step to `noise_counts.dat`.

The post script fits `P(high) = Φ((x − μ) / σ)` to the counts by maximum likelihood (Fisher scoring on the intercept and slope of the probit). The pair's share is the fitted `σ`, and its standard error comes from the expected information at the optimum. `μ` is logged.

## Latch pairs

The latch devices conduct only after turn-on, and their gm rises and falls within each evaluation, so their noise is injected with a density that follows a decision. The balanced run gives the common levels of P and Q and of OUTP and OUTN at 31 instants, 50 ps apart from the middle of the rising edge. At each instant the four nodes are held at those levels, with CLK at `vdd`, and `.noise` gives at 100 MHz the current density in the holder of OUTN and in the VDD source. The first carries the noise of the NMOS and the PMOS latch device on OUTN, and the second that of the two PMOS latch devices, which are alike. Half the VDD density is taken as each PMOS device's share, and the rest of the OUTN density as the NMOS device's share.

Four current sources lie across the latch devices on the comparator's own nets, from OUTN to P and from OUTP to Q for the NMOS pair and from VDD to OUTN and to OUTP for the PMOS pair. Each is a `trnoise` source of unit amplitude and 25 ps sample time multiplied by `sqrt(S(t) / (2 × 25 ps))`, with `S(t)` interpolated between the 31 instants by the time since the last rising edge. The sources sit on the comparator's nets rather than on a copy built from the sub-cells, because a second core in the deck would double the time of every transient. The device currents are out of reach on those nets, so the density follows the balanced decision's node levels instead.

The latch run takes 32 decisions at zero input after a warm-up cycle, with the input's `trnoise` off. The split `v(outp) − v(outn)` is read in each cycle at the reading instant defined below, and the latch share is the standard deviation of the 32 splits divided by the input's gain there. Its standard error is the share over `sqrt(2 × 31)`.

## Referral to the input

A noise-free run of eight cycles refers both the latch and the reset shares to the input. After a warm-up cycle it takes a cycle at zero input, one at +40 µV, four cycles with a kick of 5 aC (5e-18 C) into P, Q, OUTP and OUTN in turn just after the reset switches open, and a last cycle at zero input. The input's gain is the split of the +40 µV cycle less the mean of the two zero-input cycles, per volt. The reading instant is the first point on a 5 ps grid after the middle of the rising edge at which this gain reaches 100. The latch is regenerating there and still linear, and the script checks that no read split exceeds 200 mV. Each kick's split less the zero-input mean, per coulomb, is the node's gain `h`.

## Reset switches

In reset the four nodes are held at VDD with CLK low, and 1 V at 1 GHz on one holder at a time gives the charge per volt on each node. This is the capacitance matrix `C` of P, Q, OUTP and OUTN, whose symmetric part is used because MOS capacitances are not reciprocal. When the switches open, the charges on the nodes have the covariance `kT·C` of thermal equilibrium. The reset share is therefore `sqrt(kT · hᵀ C h)` divided by the input's gain, with `T` from the corner's temperature. The reset share has no statistical error.

## Total

`sigma_mv` is the root sum of squares of the three shares, and `sigma_error_mv` the standard errors of the pair and latch shares propagated through it.

## Results

The figures below come from one run of

    signoff sim signoff/cross_checks.toml noise --schematic --corner tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85 -j 2 --out build/checks/noise/bench

on 2026-12-20, on `build/netlist/gated_comparator.spice` (sha256 46c37f69149e09d15894bca394e7bb997a4b685b3ec208109d10b0b343782cff). Each corner's log is `build/checks/noise/bench/spec/noise/CORNER/post.log`. `trnoise` draws a new sequence in every run, so a second run gives other pair and latch shares, spread by their standard errors.

| Corner | Pair (mV) | Latch (mV) | Reset (mV) | Total `sigma_mv` (mV) |
|---|---|---|---|---|
| tt -40 C | 0.392 ± 0.032 | 0.062 ± 0.008 | 0.083 | 0.405 ± 0.031 |
| tt 85 C | 0.542 ± 0.046 | 0.146 ± 0.019 | 0.160 | 0.584 ± 0.043 |
| ss -40 C | 0.341 ± 0.029 | 0.068 ± 0.009 | 0.071 | 0.355 ± 0.028 |
| ss 85 C | 0.478 ± 0.042 | 0.124 ± 0.016 | 0.143 | 0.514 ± 0.039 |
| ff -40 C | 0.407 ± 0.034 | 0.090 ± 0.011 | 0.096 | 0.428 ± 0.032 |
| ff 85 C | 0.634 ± 0.051 | 0.204 ± 0.026 | 0.173 | 0.688 ± 0.048 |

The row is met at every corner. The largest total, 0.688 mV at ff 85 C, lies 0.062 mV under the 0.75 mV target, which is 1.3 of its standard errors. The input pair carries 85 % to 94 % of the variance.

| Corner | `S` at 100 MHz (V²/Hz) | gm of the pair (µS) | `t_int` (ps) | `σe` (mV) | `NA` (mV) | Reading (ps) | Gain there |
|---|---|---|---|---|---|---|---|
| tt -40 C | 9.686e-17 | 429.4 | 238.4 | 0.451 | 1.392 | 680 | 101.0 |
| tt 85 C | 1.755e-16 | 425.0 | 203.8 | 0.656 | 1.874 | 625 | 102.5 |
| ss -40 C | 1.366e-16 | 293.8 | 360.2 | 0.436 | 1.653 | 1025 | 100.2 |
| ss 85 C | 2.226e-16 | 332.3 | 268.1 | 0.644 | 2.110 | 815 | 101.8 |
| ff -40 C | 7.26e-17 | 582.6 | 168.6 | 0.464 | 1.205 | 490 | 102.8 |
| ff 85 C | 1.418e-16 | 526.9 | 157.9 | 0.670 | 1.684 | 500 | 101.8 |

The gm is the gain of the `.noise` run, the difference of the holder currents per volt on INP. The fitted pair share is 0.74 to 0.95 of `σe` (`doc/cross_checks_noise.md`). At ss -40 C one decision had outputs under 1 mV apart at the reading and was counted by the sign of its split. No other decision came that close.

## Decision memory

At ss the reset switches do not bring the losing output level with the other within the 2 ns of reset, so each decision leans toward the last one. A copy of the deck with `vforce` held at zero, which leaves the equalizing switches open, is kept as `build/checks/noise/memory/noise_memory.sp` and was run with

    signoff sim build/checks/noise/memory/memory.toml noise --schematic --corner tt_m40,ss_85 -j 2 --out build/checks/noise/memory/run

on 2026-12-20. The counts of high decisions at 0, +1, −1, +2 and −2 times `σe` were these:

| Corner | `σe` (mV) | High of 80 at each step | Post script |
|---|---|---|---|
| tt -40 C | 0.451 | 33, 77, 5, 79, 1 | 0.336 ± 0.028 mV |
| ss 85 C | 0.645 | 34, 39, 32, 59, 32 | stopped, a referral split of 1024 mV at 1455 ps |

At ss 85 C the decisions hardly follow inputs of ±1.3 mV, so the memory there amounts to more than a millivolt at the input. At tt -40 C it is too small to show against the standard error. The memory belongs to the comparator in continuous operation at this clock period, not to its noise, and no row covers it. The equalizing switches keep it out of `sigma_mv`.

## Cost

Each corner's deck and post script were timed in a folder of their own (`build/checks/noise/cost/CORNER`) with `/usr/bin/time`, from the `run.sp` and `cells.spice` of the run above, two corners at a time while other checks ran on the same 8-core machine. The trnoise sources draw anew, so these runs gave other pair and latch shares, and only their times are used.

| Corner | ngspice, wall (s) | ngspice, processor (s) | Post script, wall (s) | Post script, processor (s) |
|---|---|---|---|---|
| tt -40 C | 149.5 | 146.1 | 0.54 | 0.53 |
| tt 85 C | 152.9 | 149.7 | 0.63 | 0.62 |
| ss -40 C | 138.8 | 137.4 | 0.78 | 0.57 |
| ss 85 C | 133.6 | 132.3 | 0.80 | 0.62 |
| ff -40 C | 174.6 | 168.5 | 0.60 | 0.58 |
| ff 85 C | 178.7 | 173.0 | 0.72 | 0.68 |

The transients hold 445 clock cycles (3 for the bias, 8 for the referral, 33 for the latch and 401 for the decisions), so a cycle costs 0.30 s to 0.39 s of processor time. The bench therefore takes four to six times the 30 s per corner planned for it in CI. The 400 decisions, which are fixed, take about 90 % of it.

## Failure conditions

`benches/noise_post.py` stops with status 1 and prints no figure if any of these holds:

- A file is missing, empty or garbled, or `SIGNOFF_TEMP` or `SIGNOFF_VDD` is missing.
- The decisions are not 400 in order at the steps 0, +1, −1, +2 and −2 times `σe` to the printed six digits, or the counts disagree with them.
- A step holds no decisions or other than 80.
- Every decision reads the same way at every step.
- More than 4 decisions have outputs under 1 mV apart at the reading.
- The fit does not converge in 50 iterations, loses its information or gives a negative slope.
- The input's gain never reaches 100 before the reading, a read split exceeds 200 mV, or the latch run's splits spread by less than 1 µV.
- A clock in the referral or latch run rises other than 8 or 33 times, or a capacitance in reset is not positive.

`tests/test_noise_post.py` holds its tests.
