# Kickback onto the quench node

`INP` of `gated_comparator` is wired to the cathode of the SPAD, which is also the pixel's quench node. Once the pixel is armed, the node is held only by the SPAD's junction capacitance and by the drains of the pixel's precharge PMOS and quencher. Any charge that a decision couples into `INP` therefore moves the node. The `kickback` bench measures how far one decision moves it and prints `kickback_mv` for the stretch row `kickback`, which has no limit.

## Testbench

The deck is `benches/kickback.sp`, and its post script is `benches/kickback_post.py`. It instantiates the comparator as `xdut` and the behavioural pixel of `benches/spad.sp` as `xpixel`, with the pixel's default cj of 50 fF and its cathode on `INP`. The supply, clock, loads and corner parameters are those of the other benches (`doc/benches.md`).

| Net | Drive |
|---|---|
| `INN` | an ideal source at `vref` |
| `CLK` | the pulse clock of the other benches, in reset until 2 ns and in evaluation from 2 ns to 4 ns |
| `arm_b` | low until `tarm` (`tgate`/4, 1 ns), then rising to `vdd` in `tedge`/0.8 |
| `quench`, `trig` | 0 V, so the quencher is off and the SPAD does not fire |
| `OUTP`, `OUTN` | `cload` each |

The deck runs two cases in turn, each one reset and one evaluation, simulated for `tgate` + 1.1 ns (5.1 ns) with a 5 ps step. In the armed case `arm_b` low precharges the node to `vdd` through the precharge PMOS, and from 1 ns the node floats at the level that the rising edge of `arm_b` leaves on it. In the held case `arm_b` stays high, so the precharge PMOS is off. A behavioural source holds the node at `vref` through 1 kΩ until 1 ns and then releases it, so the node floats at the trip level, where a disturbance can change the decision.

## Figure

`kickback_mv` is the largest magnitude of v(`INP`) − V0 in the window, where V0 is v(`INP`) at the start of the window. The window opens when `CLK` rises through 1 % of `vdd`, just before its edge, and closes 1 ns after `CLK` falls through half supply. It holds the whole evaluation, the falling clock edge and the first nanosecond of the following reset. Both ends are interpolated. The script logs V0, the signed peak and its instant for each case, and prints the greater peak of the two as `kickback_mv`.

In the armed case `INP` stands far above `INN`, so `OUTN` must fall below half supply while `CLK` is high and `OUTP` must not. In the held case exactly one output must fall, and either one may. The script stops with status 1 and prints no figure if a file is missing, empty or garbled, if `CLK` does not rise once and then fall once through half supply, if `CLK` does not rise through 1 % of `vdd` before its edge, if the decision breaks the rule above, or if the run ends before the window closes. `tests/test_kickback_post.py` holds its tests.

## Results

Every figure below was made on 2026-12-20 on `build/netlist/gated_comparator.spice` (sha256 46c37f69149e09d15894bca394e7bb997a4b685b3ec208109d10b0b343782cff) by

    signoff sim signoff/cross_checks.toml kickback kickback_charge --schematic --corner tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85 -j 2 --out build/checks/kickback/run

The log of each corner is `build/checks/kickback/run/spec/kickback/CORNER/post.log`. The window opened at 1.969 ns and closed at 5.0 ns in every run.

| Corner | Armed V0 (V) | Armed peak (mV) | Held V0 (V) | Held peak (mV) | Peak at (ns) | `kickback_mv` (mV) |
|---|---|---|---|---|---|---|
| tt_m40 | 1.21609 | −179.9 | 0.700041 | −87.61 | 4.021 | 179.896 |
| tt_85 | 1.22163 | −200.6 | 0.700449 | −108.7 | 4.026 | 200.599 |
| ss_m40 | 1.21318 | −172.0 | 0.700036 | −80.92 | 4.026 | 171.990 |
| ss_85 | 1.21897 | −193.9 | 0.700079 | −103.5 | 4.031 | 193.853 |
| ff_m40 | 1.21903 | −187.7 | 0.700053 | −94.09 | 4.021 | 187.736 |
| ff_85 | 1.22362 | −204.5 | 0.702898 | −109.7 | 4.021 | 204.471 |

Both cases peaked at the same instant in each corner. The decision pulls the node down in every case. The peak lies 21 ps to 31 ps after `CLK` falls through half supply, on the falling clock edge, and not within the evaluation. The armed case is the worst in every corner, and the held case reaches 47 % to 54 % of it. The armed gate stands higher, so the pair device forms more channel charge under it when `TAIL` falls. The armed level V0 lies 13 mV to 24 mV above `vdd`, because the rising `arm_b` couples the node up through the precharge PMOS.

In the held case the node starts at the trip level, and the kick alone sets the decision. `OUTP` fell in every corner, so the comparator read `INP` below `INN`. The level at which a floating quench node turns the decision over therefore lies above `INN` (`doc/gated_comparator.md`).

The run ends before `INP` has returned to V0, so the bench does not measure what a decision leaves on the floating node once the reset is over. `doc/cross_checks_kickback.md` rebuilds `kickback_mv` from the charge that the input pair couples onto the node and splits it between the pair's gate-drain and gate-source capacitance.
