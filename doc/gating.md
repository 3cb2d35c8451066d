# Gating bench

The gating bench checks that `gated_comparator` decides correctly when it samples the quench node of a SPAD that fires close to the gate edge. The comparator's `INP` is wired to the SPAD's cathode and `INN` to `vref`. The SPAD fires at a fixed instant, and the rising `CLK` edge that starts an evaluation is placed at 60 instants from well before the firing to well after it. Each decision is compared with the level of the node at its sampling instant, which is the gate edge plus the aperture that the bench measures with the SPAD's own fall. The bench prints `gate_errors` for the row of the same name, which must be 0 at every corner.

The deck is `benches/gating.sp` and its post script `benches/gating_post.py`. The bench is listed as `gating` in `signoff/gated_comparator.toml` and `signoff/cross_checks.toml`. Its tests are in `tests/test_gating_post.py`.

## Pixel

The SPAD is the behavioural `spad_pixel` of `benches/spad.sp`, with its defaults of `cj` = 50 fF, `rav` = 1 kΩ and `vexcess` = 1 V. Its cathode `k` is the quench node and holds its charge on `cj`. Once `trig` rises above vdd/2, an avalanche branch of `rav` to the breakdown level vdd − `vexcess` (0.2 V) discharges `k` with a time constant `rav`·`cj` of 50 ps. This follows the SPAD with 1 V of excess bias in the Berkeley report *A Multi-Parametric Microwave-Optical Biomolecular Sensor* (sections 3.2 and 3.3). A kit PFET precharges `k` to vdd while `arm_b` is low, and a kit NFET pulls `k` to ground while `quench` is high.

| Instance or source | Nodes | Drive | Purpose |
|---|---|---|---|
| `xspad` | `k trig arm_b quench vdd 0` | | SPAD, precharge PFET and quench NFET |
| `xdut` | `k inn clk outp outn vdd 0` | | comparator with `INP` on the quench node |
| `vinn` | `inn` | `vref` | trip level |
| `varm` | `arm_b` | low until `tarm` (0.3 ns), then a rise of `tedge`/0.8 to vdd | arming |
| `vquench` | `quench` | 0 V | quencher off |
| `vtrig` | `trig` | a 10 ps rise through vdd/2 at `tfire` (1.3 ns) | firing |
| `vclk` | `clk` | a pulse with edges of `tedge`/0.8 that rises through vdd/2 at `tclk` | gate |
| `cp`, `cn` | `outp`, `outn` | `cload` to ground | output loads |

The operating point is taken with `arm_b` low, so `k` starts at vdd. When `arm_b` rises, the pixel is armed and `k` is left floating on `cj` near vdd until the firing. The trigger source stands for the laser trigger and the SPAD's known delay after it, so the firing instant is set exactly by `tfire`. Note that the comparator's kickback moves the floating node. At the sampling instants of the edges well before the firing, the node was at 1.074 to 1.089 V in the gating run of the results below.

## Decisions

Every decision is one transient run from the operating point, with `CLK` low (reset) until `tclk` and high (evaluation) after it. The control section sets `tclk` and `tfire` for each run with `alterparam` and `reset`. The outputs are read 1.9 ns after the gate edge, and the run stops at 1.95 ns, before the clock falls. The step is 5 ps as in the other benches.

A decision is high when `OUTN` is below `OUTP` at the read instant and low when `OUTP` is below `OUTN`. Outputs less than 1 mV apart are no decision.

## Aperture

The aperture is the time from the gate edge to the instant at which the node falls through `vref`, for the latest firing whose fall still turns the decision low. It is measured at each corner with the SPAD's own fall, before the sweep and in the same run folder.

The search varies the lag of the firing after the gate edge. The first run fires 100 ps before the edge, where the decision must read low, and the second fires 800 ps after it, where the decision must read high. Ten halvings follow, which leave an interval of 0.88 ps. In each run the deck measures the gate edge and the firing at vdd/2 and the node's fall through `vref`. The aperture is the mean time from the edge to that fall in the two runs that bound the final interval. Every step goes to `gating_aperture.dat`.

At the aperture the node fell through `vref` between 35.5 and 36.4 ps after the firing in the gating run of the results below, close to the 34.7 ps of 50 ps·ln 2.

## Sweep

The sweep places 60 gate edges about the firing. The dense group covers the firing lags at which the decision turns over at every corner (47 to 93 ps in the gating run of the results below). Edge 54 is the edge that the SPAD fires 20 ps after.

| Edges | Gate edge relative to the firing | Spacing |
|---|---|---|
| 0 to 13 | −800 to −150 ps | 50 ps |
| 14 to 54 | −120 to −20 ps | 2.5 ps |
| 55 to 59 | 0 to 200 ps | 50 ps |

For each edge the deck writes to `gating_edges.dat` the measured edge and firing, the sampling instant (edge plus aperture), the node level at the sampling instant, `v(outp)` and `v(outn)` at the read instant and the decision.

## Judging

An edge is judged by the node level at its sampling instant. A high decision is right when the node is above `vref`, and a low decision is right when the node is below `vref`. Any other decision, and no decision, is an error.

An edge is left out only when the node is within 10 mV of `vref` at the sampling instant itself. An edge exactly 10 mV from `vref` is left out. Where the node was at any other time does not matter.

Near `vref` the node read at the sampling instants of neighbouring edges of the 2.5 ps group differed by about 20 mV in the gating run of the results below. The window of ±10 mV therefore spans about one edge of that group.

## Figures

| Figure | Meaning |
|---|---|
| `aperture_ps` | aperture from the search (ps) |
| `judged` | edges judged |
| `left_out` | edges left out, the node being within 10 mV of `vref` at the sampling instant |
| `gate_errors` | judged edges whose decision disagrees with the node, or that gave no decision |
| `unresolved` | judged edges at whose read instant the output that fell was not below vdd/2 or the other output was not above it |

`unresolved` gates nothing. It shows decisions that the sign of `v(outp)` − `v(outn)` reads correctly but that a logic gate switching at vdd/2 might not.

The post script takes `vref` from `SIGNOFF_VREF` and the supply from `SIGNOFF_VDD`. It replays the search from its records and stops with status 1, printing no figure, in any of these cases:

- a missing, empty, short or garbled file (12 search steps and 60 edges are expected),
- a search whose first run did not read low or whose second run did not read high, so that it did not bracket,
- a search step that is not the midpoint of the last interval,
- a firing that is more than 0.05 ps away from the lag that the step tried,
- a sampling instant that is more than 0.05 ps away from the edge plus the aperture,
- a decision flag that disagrees with the recorded output voltages,
- no judged edge.

## Cases

The bench `gating_cases` in `signoff/cross_checks.toml` runs `benches/checks/gating_cases.sp` with the post `python3 benches/gating_post.py cases`. The deck repeats the pixel, the search and the sweep of the gating bench and also reads the node 100 ps after each sampling instant, into `gating_edges_long.dat`. The post judges the sweep twice, with the measured aperture and with the aperture 100 ps longer, and prints the second judging's figures with the suffix `_long`.

The cases post stops with status 1 when either of these cases fails:

- The edge that the SPAD fires 20 ps after must be judged and not left out. Its node has passed `vref` well before the sampling instant. `fire_20ps_level_v` is its level there and `fire_20ps_errors` is 1 if its decision was wrong.
- The longer aperture must leave out no more edges than the measured one.

It also stops when the two files do not hold the same edges and decisions.

With the longer aperture each decision is compared with the node 100 ps after its real sampling instant, so `gate_errors_long` counts the edges whose node falls through `vref` between the two instants.

## Results

All runs used `build/netlist/gated_comparator.spice` (sha256 46c37f69149e09d15894bca394e7bb997a4b685b3ec208109d10b0b343782cff) on the schematic.

The table was made by one run of this command, one row for each corner:

    signoff sim signoff/cross_checks.toml gating --schematic --corner tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85 -j 2 --out build/checks/gating/bench

| Corner | `aperture_ps` | `judged` | `left_out` | `gate_errors` | `unresolved` |
|---|---|---|---|---|---|
| tt_m40 | 93.14 | 59 | 1 | 0 | 0 |
| tt_85 | 114.62 | 59 | 1 | 0 | 0 |
| ss_m40 | 104.735 | 59 | 1 | 0 | 2 |
| ss_85 | 128.845 | 59 | 1 | 0 | 1 |
| ff_m40 | 83.3 | 59 | 1 | 0 | 0 |
| ff_85 | 106.475 | 59 | 1 | 0 | 2 |

The cases were made by one run of this command:

    signoff sim signoff/cross_checks.toml gating_cases --schematic --corner tt_m40,ss_m40 -j 2 --out build/checks/gating/cases

| Corner | `aperture_ps` | `left_out` | `left_out_long` | `gate_errors` | `gate_errors_long` | `fire_20ps_level_v` | `fire_20ps_errors` |
|---|---|---|---|---|---|---|---|
| tt_m40 | 93.14 | 1 | 0 | 0 | 27 | 0.469796 | 0 |
| ss_m40 | 104.735 | 1 | 0 | 0 | 22 | 0.419916 | 0 |

### Processor time

The deck of each corner was run again in a copy of its run folder from the gating command above (`run.sp` and `cells.spice`, in `build/checks/gating/cost/CORNER`), two corners at a time, with the `.spiceinit` that signoff wrote:

    SPICE_USERINIT_DIR=/work/main/build/checks/gating/bench/spice /usr/bin/time -f "CORNER %U user %S sys %e wall" -o time.txt ngspice -b run.sp

The `gating_edges.dat` files of the copies are identical to those of the signoff run. The signoff command itself took 100.6 s of user time for the six corners, its post scripts and its own work included.

| Corner | User (s) | System (s) |
|---|---|---|
| tt_m40 | 14.08 | 0.24 |
| tt_85 | 17.80 | 0.31 |
| ss_m40 | 14.68 | 0.24 |
| ss_85 | 14.40 | 0.20 |
| ff_m40 | 16.32 | 0.25 |
| ff_85 | 16.61 | 0.30 |

The machine had 8 cores and carried other work at the time (a load average of 2.2 read with `uptime`), so these times can vary by a few seconds between runs.

### Unresolved outputs

When the SPAD fires up to about 4 ps later than the latest firing that still turns the decision low, the decision is high but `OUTN` stops short of ground. The input device on the `INP` side turns off as the node falls, so `P` loses its path to the tail and `OUTN` cannot fall below it. At the read instant the `unresolved` edges of the gating run had `OUTN` between 0.6045 and 0.6669 V and `OUTP` between 0.8163 and 0.9975 V, both above vdd/2. These edges fired 70 to 95 ps after the gate edge, and the node was 12 to 35 mV above `vref` at their sampling instants, so they are judged high and are right.
