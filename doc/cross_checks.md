# Cross-checks of the comparator's figures

Each kind of figure that the comparator's testbenches report was compared once with a second means, tightly enough that a factor of 2, a swapped edge or a swapped sense would show. The second means are decks in `benches/checks/` with post scripts of their own, listed with the three benches in `signoff/cross_checks.toml` and run by hand with `signoff sim`. CI does not run them. Every run below was made on 2026-12-20 on the schematic netlist of the settled sizes (`doc/sizing.md`), `build/netlist/gated_comparator.spice` from `make build` (sha256 46c37f69149e09d15894bca394e7bb997a4b685b3ec208109d10b0b343782cff).

| Figure | Second means | Corner | Bench | Second means | Agreement |
|---|---|---|---|---|---|
| `offset_mv` | a slow input ramp through the trip point | tt -40 C, sample 1 | -5.875 mV | -5.75 mV | within 0.375 mV, the two resolutions added |
| `delay_ps` | integration, latch time constant and output slew by hand | ss -40 C | 841.1 ps | 832.3 ps | -1.0 % |
| `delay_ps` | the same | ff 85 C | 368.7 ps | 322.0 ps | -12.7 % |
| `energy_fj` | C·V·dV summed over the switching nodes and the clock | ff 85 C | 86.10 fJ | 83.76 fJ | -2.7 % |
| `energy_fj` | the same | tt -40 C | 69.29 fJ | 76.44 fJ | +10.3 % |
| `current_na` | settling of TAIL through its capacitance, plus the devices' leakage | ff 85 C | 3.462 nA | 3.469 nA | +0.2 % |
| `current_na` | the same | tt -40 C | 2.493 nA | 2.496 nA | +0.1 % |
| `sigma_mv` | the probit fit of a known 4 mV Gaussian input | tt -40 C, ff 85 C | 4 mV injected | 3.753 ± 0.306 mV fitted | within one standard error |
| `sigma_mv` | `trrandom` of the same density as `trnoise` | all six | 0.279 to 0.588 mV | 0.294 to 0.510 mV | within 1.61 combined standard errors |
| `kickback_mv` | charge through the input pair's gate-drain and gate-source capacitances over `cj` and the rest of `INP` | ff 85 C | 204.47 mV | 207.53 mV | +1.5 % |
| `energy_armed_fj`, `energy_fired_fj` | the decision bench's `energy_fj` on the same netlist, with the deck's input moved to the bench's alternating one | ff 85 C | 190.188 fJ | 190.196 fJ | +0.004 % |
| `energy_fj` of the topology study | C·V·dV summed over the switching nodes and the clock, attempt `t_p10` | ff 85 C | 190.19 fJ | 189.09 fJ | -0.6 % |

The sections below give the method, every quantity and the command of each check.

## Offset search against a slow input ramp

The offset bench reports offset_mv from a bisection of the differential input over ±64 mV in nine steps, one reset and one evaluation per step. The bench offset_ramp (benches/checks/offset_ramp.sp, with the post script benches/checks/ramp_post.py) finds the trip point without a search. It sweeps the input slowly through the trip point and reads the decision of every gate cycle. A bisection that halves the wrong way or scales its input wrongly would therefore show as a disagreement.

### Method

The deck drives the comparator with the clock, supply and output loads of benches/offset.sp. The clock is written as a behavioural source with the edges of the pulse source in offset.sp, because ngspice stopped the pulse-driven ramp with "timestep too small" at its eighth falling edge under `tran 5p`. The differential input (INP − INN about vref) rises linearly from −24 mV to +24 mV over 384 gate cycles, which is 0.125 mV per decision. No cycle samples exactly zero input, where the comparator without mismatch is balanced. In each cycle the input is read at the middle of the rising clock edge and the outputs are read 100 ps before the middle of the falling edge, as in offset.sp. The four values are written to offset_ramp.dat in the run folder.

A cycle reads low when OUTP falls and high when OUTN falls. The post script finds the one pair of neighbouring cycles where the reading changes from low to high and prints ramp_offset_mv, the input midway between them. It stops with status 1 and prints no figure if the file is missing, empty or garbled, if it does not hold 384 cycles in order, or if the input does not rise by more than 0 and at most 0.25 mV from one cycle to the next. It also stops if the outputs of a cycle are less than 1 mV apart, if the reading never changes within the ramp, if it changes from high to low, or if it changes more than once. In the last case the message gives the number of changes.

The two figures agree if they differ by at most 0.375 mV. This is the bisection's final interval of 0.25 mV plus the ramp's step of 0.125 mV. Sample n of either bench is drawn with the same seed (`.option seed=n`), so both benches see the same mismatch.

### Results

Every figure in this section was made on 2026-12-20 on build/netlist/gated_comparator.spice (sha256 46c37f69149e09d15894bca394e7bb997a4b685b3ec208109d10b0b343782cff). Apart from its path comments, this file was identical to the netlist that `PYTHONPATH=src python3 -m rastel build -j 4 -o build/checks/offset_ramp/views gated_comparator` wrote from the working tree at commit 6516e64. The samples were run with the first command below. It ran offset_ramp for the two samples only, so the nominal circuit was run with the second.

    signoff sim signoff/cross_checks.toml offset offset_ramp --schematic --corner tt_m40 --samples 2 -j 2 --out build/checks/offset_ramp/run
    signoff sim signoff/cross_checks.toml offset offset_ramp --schematic --corner tt_m40 --samples 0 -j 2 --out build/checks/offset_ramp/nominal

| Run at tt_m40 | Command (output folder) | offset_mv (mV) | ramp_offset_mv (mV) | Difference (mV) |
|---|---|---|---|---|
| nominal | build/checks/offset_ramp/nominal | −0.125 | 0 | 0.125 |
| sample 1 | build/checks/offset_ramp/run | −5.875 | −5.75 | 0.125 |
| sample 2 | build/checks/offset_ramp/run | 2.875 | 2.87505 | 0.00005 |

All three pairs agree. In each run the interval left by the bisection overlaps the interval between the two ramp cycles around the change. For sample 1 the bisection leaves −6.0 to −5.75 mV and the ramp changes between −5.8125 and −5.6875 mV. The ramp reads 2.87505 mV rather than 2.875 mV for sample 2 because ngspice prints six significant digits.

The nominal circuit trips near zero, so its row cannot show a wrong scale or sign. The two samples can. Had the bisection reported half or twice their offsets, it would differ from the ramp by at least 1.4 mV, and with the wrong sign by at least 5.7 mV. Both are well beyond the limit of agreement.

## Decision delay against the latch time constant

The decision bench reports the decision delay (delay_ps) as the time from CLK rising through vdd/2 to the falling output crossing vdd/2, the worse of both input signs at 10 mV overdrive. The bench delay_estimate (benches/checks/delay_estimate.sp, with the post script benches/checks/delay_estimate_post.py) rebuilds this delay by hand from the node capacitances, the current of the input pair and the gm of the cross-coupled latch. The estimate does not read the crossing of vdd/2 by the output. A factor of two or a wrong clock edge in the decision bench would therefore show as a disagreement. The estimate must lie within 25 % of delay_ps at each corner.

### Method

The deck repeats the four gate cycles of benches/decision.sp and writes the waveforms of CLK, OUTP, OUTN, P and Q together with ngspice device quantities of the schematic netlist: the drain current ([id]) of each input pair device, the threshold ([vth]) of each NMOS latch device and the gm ([gm]) of all four cross-coupled devices. These quantities include the device multiplier m. The node capacitances come from a small AC measurement in the reset state. With the clock low, 1 A at 1 GHz is injected into one node at a time (P, Q, OUTP, OUTN), and the capacitance is Im(1/V)/ω. The output capacitance includes the 5 fF load.

In each cycle the side of the pair with the higher input decides. Its drain node (P when INP is above INN) is called the source below, because it is the source of the NMOS latch device on that side. Its pair current is called I, and the output that falls on that side the falling output. The estimate has three parts:

1. Integration. The rising clock edge couples through the reset switches and lifts P and Q above VDD. Integration starts at the peak of the source and ends when the NMOS latch device on that side reaches its threshold, that is when its gate (the other output) stands [vth] above the source. With the capacitance C_P of the source, its peak level V_peak and its level V_on at turn-on, `t_int = t_peak + C_P·(V_peak − V_on)/I`, where I is read at turn-on. The turn-on instant read from the transient is printed beside it (latch_on_ps) as a check of C_P and I.
2. Regeneration. The latch starts from the difference between P and Q at turn-on (dV0), which the NMOS latch sees as a gate-source imbalance. Its time constant is `tau = C_out/gm_latch`, with C_out the capacitance of the falling output and gm_latch the summed gm of the four cross-coupled devices divided by two. gm_latch is read at the metastable point, the instant after turn-on at which the outputs are closest. Because the clock edge first pushes the outputs apart the wrong way, this instant lies after turn-on rather than at it. The latch takes `t_reg = tau·ln(V_swing/dV0)` to part the outputs, where V_swing is the level of the falling output at turn-on less vdd/2.
3. Output slew. The falling output is discharged by the pair current through the NMOS latch. Until the outputs part, the source follows the output down and takes its share of I. The output therefore falls by `V_fall = I·t_reg/(C_P + C_out)` during regeneration, and the rest of the swing is discharged at I/C_out, which gives `t_out = t_reg + C_out·(V_swing − V_fall)/I`. Where V_fall reaches V_swing, the output crosses vdd/2 before the latch has parted and `t_out = (C_P + C_out)·V_swing/I`.

The estimate is `t_int + t_out`, computed for each of the four decisions. The post script prints the greatest as delay_estimate_ps, with the quantities of that decision. It also prints the two-term model `t_int + t_reg` (two_term_ps), which leaves out the slew.

### Results

Every figure in this section was made on build/netlist/gated_comparator.spice (sha256 46c37f69149e09d15894bca394e7bb997a4b685b3ec208109d10b0b343782cff) by one of the two commands below. The estimate of each decision is logged in build/checks/delay/run/spec/delay_estimate/CORNER/post.log.

    (1) signoff sim signoff/cross_checks.toml decision delay_estimate --schematic --corner ss_m40,ff_85 -j 2 --out build/checks/delay/run
    (2) signoff sim signoff/cross_checks.toml decision delay_estimate --schematic --corner ss_m40,ff_85 --at cload=10f -j 2 --out build/checks/delay/cload10

The quantities below are those of the decision with the greatest estimate, from command (1). At ss_m40 this is the second cycle (INP below INN) and at ff_85 the first (INP above INN).

| Quantity | Printed as | ss_m40 | ff_85 |
|---|---|---|---|
| C_P, capacitance of the source | c_source_ff | 6.27 fF | 5.97 fF |
| C_out, capacitance of the falling output | c_output_ff | 9.72 fF | 11.12 fF |
| I, pair current at turn-on | i_pair_ua | 15.57 µA | 51.68 µA |
| t_int, by hand | t_int_ps | 400.9 ps | 146.5 ps |
| Latch turn-on, read from the transient | latch_on_ps | 392.0 ps | 153.2 ps |
| dV0, difference between P and Q at turn-on | dv0_mv | 113.7 mV | 73.4 mV |
| V_swing | swing_mv | 584.4 mV | 609.0 mV |
| gm_latch | gm_latch_us | 93.4 µS | 185.3 µS |
| tau | tau_ps | 104.0 ps | 60.0 ps |
| t_reg | t_reg_ps | 170.3 ps | 127.0 ps |
| t_out | t_out_ps | 431.4 ps | 175.4 ps |
| Two-term model, t_int + t_reg | two_term_ps | 571.2 ps | 273.5 ps |
| Estimate, t_int + t_out | delay_estimate_ps | 832.3 ps | 322.0 ps |

| Corner | Load | delay_ps, decision bench | delay_estimate_ps | Estimate against bench | Command |
|---|---|---|---|---|---|
| ss_m40 | 5 fF | 841.1 ps | 832.3 ps | −1.0 % | (1) |
| ff_85 | 5 fF | 368.7 ps | 322.0 ps | −12.7 % | (1) |
| ss_m40 | 10 fF | 1097.6 ps | 1019.9 ps | −7.1 % | (2) |
| ff_85 | 10 fF | 452.4 ps | 382.5 ps | −15.5 % | (2) |

The estimate agrees with the bench within 16 % in all four cases and follows the bench when the load is doubled. The hand integration time lies within 10 ps of the turn-on read from the transient at both corners, which confirms C_P and I.

The latch time constant alone does not account for the delay. The two-term model reads 32 % under the bench at ss_m40 and 26 % under it at ff_85. It leaves out the time that the pair current needs to discharge the falling output after the latch has parted (t_out − t_reg, 261.1 ps at ss_m40 and 48.4 ps at ff_85). The PMOS latch conducts little before the falling output reaches vdd/2, and the delay of this comparator is set by its tail current as much as by its regeneration.

The estimate holds the pair current at its value at turn-on. At ff_85 the current of the deciding pair device falls late in the decision while its drain approaches TAIL, and the PMOS latch device on the falling output begins to conduct against it. The estimate therefore reads low at ff_85.

## Energy against the sum of C·V² over the switching nodes

The decision bench reports the energy per decision (energy_fj) as vdd times the charge that VDD delivers over the second and third clock cycles, plus vdd times the positive part of the charge that the CLK source delivers over the same cycles, divided by two. Apart from leakage the comparator draws no static current, and nearly all of this charge recharges node capacitance. The bench energy_nodes (benches/checks/energy_nodes.sp, with the post script benches/checks/energy_nodes_post.py) rebuilds the figure from the capacitance and the swing of each switching node. An error of a factor of two in the decision bench or in its post script would show as a disagreement.

### Method

A node recharged from VDD by dV draws C·dV from the supply at vdd. The sum runs over P, Q, OUTP, OUTN and TAIL. The clock source delivers C_clk·vdd as CLK rises. While CLK is high it also delivers the charge that its coupling to P, Q, the outputs and TAIL pulls from it as these nodes fall. The clock part (clock_nodes_fj) is vdd times both charges, and C_clk in the tables below is their sum divided by vdd. The post script prints the total as energy_nodes_fj.

The capacitances are measured on a second copy of the comparator in the same deck. Each switching node and CLK is held by its own voltage source, the 5 fF loads are included, and both inputs are held at vref. A small-signal run at 1 MHz with 1 V on one source at a time gives the charge per volt that every held node takes, which is one column of the capacitance matrix. The copy is held in three states:

| State | CLK | P, Q | OUTP | OUTN | TAIL |
|---|---|---|---|---|---|
| reset | 0 | VDD | VDD | VDD | its level in the transient just before the third rising edge (tail_reset_v) |
| decided_n | VDD | 0 | VDD | 0 | 0 |
| decided_p | VDD | 0 | 0 | VDD | 0 |

A node's capacitance in a cycle is the mean of its value in reset and in the state that the cycle decided. The other switching nodes are held while it is measured, so the coupling between two switching nodes counts in full for each of them.

The swings are read from a transient that repeats the first run of benches/decision.sp. The swing of a node in a cycle is its level when the clock next starts to rise (through 10 % of vdd) less its lowest level while the clock is high. The figures are averaged over the second and third cycles, which decide with opposite signs. Each output falls fully in the cycle that it loses and dips in the cycle that it wins, before its PMOS pulls it back to VDD. Its mean swing is therefore about 0.8 V. The transient gives the same energy_fj reading as the decision bench to the printed digits, which shows that both benches see the same waveforms.

### Results

Every figure in this section was made by the command below on build/netlist/gated_comparator.spice (sha256 46c37f69149e09d15894bca394e7bb997a4b685b3ec208109d10b0b343782cff). The energy_nodes shares are logged in build/checks/energy/run/spec/energy_nodes/CORNER/post.log.

    signoff sim signoff/cross_checks.toml decision energy_nodes --schematic --corner ff_85,tt_m40 -j 2 --out build/checks/energy/run

| Node | C at ff_85 (fF) | Swing at ff_85 (V) | Energy at ff_85 (fJ) | C at tt_m40 (fF) | Swing at tt_m40 (V) | Energy at tt_m40 (fJ) |
|---|---|---|---|---|---|---|
| P | 10.520 | 1.2308 | 15.537 | 10.084 | 1.2305 | 14.890 |
| Q | 10.070 | 1.2308 | 14.872 | 10.116 | 1.2305 | 14.937 |
| OUTP | 12.303 | 0.7968 | 11.669 | 11.765 | 0.7663 | 10.719 |
| OUTN | 12.545 | 0.7950 | 11.831 | 11.605 | 0.7622 | 10.515 |
| TAIL | 21.453 | 0.3944 | 10.154 | 22.035 | 0.2626 | 6.945 |
| CLK | 13.675 | 1.2 | 19.692 | 12.804 | 1.2 | 18.439 |

The TAIL level held in reset was 0.336 V at ff_85 and 0.207 V at tt_m40. The energy of an output is the mean over the two cycles of vdd·C·dV with the capacitance of that cycle's state, and it differs slightly from the product of the mean C and the mean swing. P and Q, and OUTP and OUTN, are drawn alike but read up to 0.5 fF apart, which is under 5 % of each node. Of C_clk, the clock's own capacitance is 11.537 fF at ff_85 and 11.103 fF at tt_m40, and the rest is its coupling to the falling nodes (2.565 fC and 2.042 fC per decision).

| Corner | Sum of C·V·dV (fJ) | Decision bench energy_fj (fJ) | Sum over bench |
|---|---|---|---|
| ff_85 | 83.756 | 86.10 | 0.973 |
| tt_m40 | 76.444 | 69.29 | 1.103 |

The sum agrees with the bench within 11 % at both corners. Two approximations remain. The current that flows from VDD through the PMOS latch to ground while the latch resolves is not a capacitive charge and is missing from the sum. Couplings between nodes that fall and rise together, such as P and Q, are counted in full, which overstates the sum.

### Clock charge

The charge that the CLK source delivers per decision was read in three ways from the same transient, with the functions of benches/post.py, and compared with C_clk·V from the capacitances:

| Corner | C_clk·V (fC) | Positive part (fC) | Both signs (fC) | Between the half-supply crossings (fC) |
|---|---|---|---|---|
| ff_85 | 16.410 | 17.140 | 0.022 | 1.898 |
| tt_m40 | 15.365 | 14.922 | 0.022 | 1.175 |

The positive part, which the bench uses, agrees with C_clk·V within 5 %. As energy, C_clk·V² is 19.692 fJ at ff_85 and 18.439 fJ at tt_m40, against 20.568 fJ and 17.906 fJ for vdd times the positive part. Over whole cycles with both signs the charge is nearly zero, because the clock takes back on its falling edge and during reset what it delivered on its rising edge and during evaluation. Between the half-supply crossings the reading misses the first half of the rising edge and subtracts the first half of the falling edge. Both of these readings are under an eighth of C_clk·V and must not be used for the energy.

tests/test_energy_traps.py holds the three readings on the clock waveform of the ff_85 decision run of the same command (tests/cases/clock_charge_ff_85.dat, reduced by tests/cases/make_clock_charge.py). It requires the positive part to lie within 25 % of C_clk·V and each of the other two readings to lie under half of it.

### Energy with the input held

`benches/checks/energy_input.sp` integrates the charges with ngspice's `meas` from the second to the fourth clock rise, where the decision bench's post script integrates the waveform that the deck writes. Its reading was compared once with the bench by running a copy of its deck (`/tmp/eicheck/alt.sp`, not kept) on the netlist of attempt `t_p10` at ff 85 C, with `INP` driven by the decision bench's alternating source instead of a held level. The copy read 190.196 fJ, 57.780 fJ of it from `CLK`, and the decision bench 190.188 fJ and 57.737 fJ on the same netlist and corner (`build/study/t_p10/runs`, 2026-12-21). A swapped window or a missing factor of 2 would show here. The energy split of the topology study was compared with the node sum above for every attempt (`doc/sizing.md`, Energy split); for `t_p10`, a precharged core like the one this section's figures come from, the sum read 0.994 of the bench.

## Standby current against the settling of TAIL and the devices' off currents

The standby bench reports current_na as the mean VDD current from 100 ns after the last clock edge to the end of its 260 ns run, with the clock stopped low. In that state the reset switches hold P, Q, OUTP and OUTN at VDD and the tail switch is off. TAIL is still rising through the window, and most of current_na is the charge that it takes. The bench standby_devices (benches/checks/standby_devices.sp, with the post script benches/checks/standby_devices_post.py) predicts current_na from the charge that each switching node takes over the window and the leakage at the operating point. It prints the prediction as settling_estimate_na and the leakage alone as device_sum_na. An error of a factor of two in the standby bench or in its post script, or a window placed elsewhere in the run, would show as a disagreement between current_na and settling_estimate_na.

### Settling estimate

The deck repeats the run of benches/standby.sp with the clock stopped low. It takes the window exactly as benches/post.py does, from 100 ns after the last crossing of half supply by CLK to the last time point, and writes the levels of TAIL, P, Q, OUTP and OUTN at both ends. The estimate is

    settling_estimate_na = device_sum_na + sum over TAIL, P, Q, OUTP, OUTN of C_supply × (V_end − V_start) / T

where T is the window length and C_supply is the charge per volt that VDD must deliver when the node moves. The VDD source delivers only the charge that leaves the group formed by VDD and the switching nodes. C_supply is therefore the charge per volt that the node gives to INP, INN, CLK and VSS. Charge that it gives to P, Q, OUTP, OUTN or VDD stays inside the group and is not counted.

The capacitances are measured on a second copy of the comparator (xcap) in the same deck, built from the same sub-cells. Every pin, VSS included, and each of P, Q and TAIL is held by its own voltage source, and the 5 fF loads sit on the outputs. The copy is held in the standby state, with CLK at 0, P, Q, OUTP and OUTN at VDD, INP at 0.71 V and INN at 0.70 V. A small-signal run at 1 MHz with 1 V on one source gives the charge per volt that every held source takes.

C_supply of TAIL falls by about 6 % over the window's range. TAIL's capacitances are therefore measured at five equally spaced levels from TAIL's value at the window's start to its value at the end, and C_supply of TAIL is the trapezoid average of the five values. The average differs from the value at the middle of the range by less than 0.1 %. P, Q, OUTP and OUTN are measured with TAIL at its mean level over the window. These nodes move by microvolts, and their terms are logged beside TAIL's.

The log also gives the currents into INP, INN and CLK that the measured capacitances predict. These are compared with the mean currents of those sources in the transient.

### Leakage at the operating point

After the transient the deck solves the operating point with CLK at 0. At the end of the transient and at the operating point it writes, for each transistor of the comparator including the dummies, the currents that the BSIM4 model reports apart:

| Quantity | Current |
|---|---|
| id | channel |
| ibd, ibs | drain and source junctions |
| isub | impact ionisation |
| igidl, igisl | GIDL and GISL |
| igs, igd, igb, igcs, igcd | gate tunnelling |

The deck also writes ngspice's expanded listing, from which the post script takes the net of each terminal and the polarity of each model. The transistors of the held copy are left out. The script turns the quantities into the current flowing into each terminal. ngspice gives them with NMOS polarity, so every sign is reversed for a PMOS. This conversion was checked against ngspice with a voltage source on each terminal of one NMOS and one PMOS, and tests/test_standby_devices_post.py holds those readings.

device_sum_na is the sum of the currents flowing into the terminals that sit on VDD. These are the sources of the reset switches and of the PMOS latch, and the bulks of the PMOS devices. At DC this sum equals the current of the VDD source by Kirchhoff's current law. The off currents of the devices with voltage across them must not be added instead. In standby one current flows from VDD through a reset switch, the input pair and the tail switch to VSS, and both the input pair and the tail switch carry it with a voltage across them. Adding both would count it twice. The log also gives the sum where the current leaves the devices into VSS. The two sums agree because the kit's lvt cards carry no gate current (igcmod and igbmod are 0), so INP, INN and CLK deliver no DC current.

The junction currents of the model include gmin, a conductance of 1e-12 S that ngspice places across each junction by default. The standby bench contains it too. The deck solves the operating point a second time with gmin at 1e-18 S to show its share.

### Checks

The post script stops with status 1 and prints no figure if any of these fails:

- device_sum_na lies within 0.1 % of the VDD source current at the operating point.
- The charges of every capacitance row add to zero within 0.1 % of the driven node's own capacitance, so that no neighbour is missed.
- Each TAIL level of the capacitance rows lies within 10 µV of its place on the window's range, and the other rows were taken with TAIL within 10 µV of its mean.
- Each node's change agrees with its two levels within 10 µV.
- The window has a positive length.
- Every transistor of the listing has exactly one row, no row names a device that the listing does not hold, and no element other than a transistor sits inside the comparator.
- No file is missing, empty or garbled.

signoff also prints the measures last_edge, window_supply, window_inputs, window_clock, mean_tail and start_level of the deck, in seconds, amperes and volts, beside the two figures. start_level is the level of each switching node at the window's start, so signoff shows it as a range.

### Results

Every figure in this section was made by the command below on build/netlist/gated_comparator.spice (sha256 46c37f69149e09d15894bca394e7bb997a4b685b3ec208109d10b0b343782cff). The terms and contributors are logged in build/checks/standby2/run/spec/standby_devices/CORNER/post.log, and the capacitance rows are in standby_devices_caps.dat beside it.

    signoff sim signoff/cross_checks.toml standby standby_devices --schematic --corner ff_85,tt_m40 -j 2 --out build/checks/standby2/run

| Corner | Bench current_na (nA) | settling_estimate_na (nA) | Estimate over bench | device_sum_na, settled (nA) |
|---|---|---|---|---|
| ff_85 | 3.46211 | 3.46919 | 1.0020 | 0.168114 |
| tt_m40 | 2.49259 | 2.49592 | 1.0013 | 0.0484428 |

The settling estimate is 0.20 % above current_na at ff_85 and 0.13 % above it at tt_m40, well inside the 25 % that the check aims for. A factor of two in the bench, or a window taken earlier in the settling of TAIL, would show clearly. The leakage term was taken at the settled operating point, where TAIL sits higher than in the window, and the residual (7 pA and 3 pA) is small against it.

The window runs from 108 ns to 260 ns (152 ns) at both corners. The terms are these:

| Corner | TAIL at start (V) | TAIL at end (V) | Change (mV) | C_supply of TAIL (fF) | TAIL term (nA) | P and Q terms (pA) | Leakage (pA) |
|---|---|---|---|---|---|---|---|
| ff_85 | 0.4954 | 0.5287 | 33.28 | 15.07 | 3.299 | 1.096 and 0.886 | 168.1 |
| tt_m40 | 0.3158 | 0.3383 | 22.45 | 16.56 | 2.446 | 0.950 and 0.675 | 48.44 |

P and Q sit up to 60 µV below VDD at the window's start and rise by 20 µV to 36 µV over it. OUTP and OUTN fall by 0.05 µV, and their terms are about 2 fA each. TAIL therefore carries the estimate apart from the leakage.

TAIL's capacitance, averaged over the window's range, splits as follows:

| Corner | From TAIL's own source (fF) | Into INP and INN (fF) | Into CLK (fF) | Into VSS (fF) | C_supply (fF) |
|---|---|---|---|---|---|
| ff_85 | 13.39 | 6.675 | 0.9872 | 7.408 | 15.07 |
| tt_m40 | 14.76 | 6.814 | 0.9603 | 8.789 | 16.56 |

VDD delivers 1.68 fF (ff_85) and 1.81 fF (tt_m40) per volt of TAIL more than TAIL's own source does. As TAIL rises the input pair's channel holds less charge, and the part that the model assigns to the drains is replaced from VDD through P and Q. An estimate built on TAIL's own capacitance alone would read about 10 % low. The currents into INP and INN that the capacitances predict (1.462 nA at ff_85, 1.007 nA at tt_m40) and into CLK (216.4 pA, 142.0 pA) match the mean source currents of the transient to the four printed digits.

The largest currents into VSS at the operating point are these:

| Corner | Terminal | Current (pA) | Path |
|---|---|---|---|
| ff_85 | xdut.xtail.xmt source | 103.7 | channel of the tail switch, with TAIL at 0.622 V |
| ff_85 | xdut.xpair.xma bulk, xdut.xpair.xmb bulk | 16.95 each | junctions of the input pair at P, Q and TAIL |
| ff_85 | xdut.xpair.xmdummy1 bulk | 7.31 | junctions of the dummy of the input pair at TAIL |
| ff_85 | xdut.xlatn.xma bulk | 5.511 | junctions of the NMOS latch at OUTN and P |
| tt_m40 | xdut.xpair.xma bulk, xdut.xpair.xmb bulk | 13.15 each | junctions of the input pair at P, Q and TAIL |
| tt_m40 | xdut.xlatn.xma bulk, xdut.xlatn.xmb bulk | 4.8 each | junctions of the NMOS latch |
| tt_m40 | xdut.xpair.xmdummy1 bulk | 3.553 | junctions of the dummy of the input pair at TAIL |

On the VDD side the reset switches of P and Q (xdut.xreset.xmrp and xmrq) deliver 88.95 pA and 73.66 pA at ff_85, and 23 pA and 20.65 pA at tt_m40. P carries more than Q because INP lies 10 mV above INN. The switches of OUTN and OUTP deliver 2.668 pA each at ff_85 and 2.4 pA each at tt_m40. At tt_m40 the channel of the tail switch passes 6 fA (id in standby_devices_op.dat).

With gmin at 1e-18 S the settled current falls from 168.1 pA to 114.9 pA at ff_85 and from 48.44 pA to 0.0076 pA at tt_m40. The difference matches gmin times the reverse voltage summed over the NMOS junctions at P, Q, OUTP, OUTN and TAIL, counted with their multipliers. At tt_m40 the simulated settled current is therefore almost all gmin.

### Why the bench reads the settling

While the clock is high the tail switch pulls TAIL to VSS. After the last falling edge the tail switch is off, and TAIL is recharged from VDD through the reset switches and the input pair, whose gates stay at 0.71 V and 0.70 V. The pair conducts less as TAIL rises, and TAIL approaches its settled level slowly. The same command gave:

| Corner | TAIL at 260 ns (V) | TAIL settled (V) | Supply at 260 ns (nA) | Window mean (nA) | Into INP and INN (nA) | Into CLK (nA) |
|---|---|---|---|---|---|---|
| ff_85 | 0.5287 | 0.6222 | 2.210 | 3.462 | 1.462 | 0.2164 |
| tt_m40 | 0.3383 | 0.4442 | 1.579 | 2.493 | 1.007 | 0.1420 |

The window mean of the deck matches current_na to four digits, so both benches see the same run. At 260 ns the supply current is still 13 times the settled value at ff_85 and 33 times at tt_m40. At that instant the devices' sum at VDD agrees with the source current to the four digits of the log, which shows that the sum also holds in the transient.

The settling estimate accounts for current_na with the leakage contributing 4.9 % at ff_85 and 1.9 % at tt_m40. The rest is charge that TAIL takes as it rises, and it leaves through the input pair's gate capacitance into INP and INN, through the tail switch's gate-to-drain capacitance into CLK, and through the capacitance between TAIL and VSS. current_na is therefore the recovery current of TAIL and overstates the leakage by factors of 21 and 51. The row standby_current (at most 50 nA) is met by either figure. A figure of the leakage alone needs the operating point with the clock low, as device_sum_na uses, because TAIL recovers over far longer than the 260 ns run.

## Kickback against the charge of the input pair's gate-drain capacitance

The kickback bench reports `kickback_mv` as the largest excursion of `INP` from its level just before the clock edge, in a window that runs to 1 ns after the falling clock edge (`doc/kickback.md`). The bench `kickback_charge` (`benches/checks/kickback_charge.sp`, with the post script `benches/checks/kickback_charge_post.py`) rebuilds the excursion from the charge that the input pair device couples onto the floating node, without reading the excursion of `INP`. A factor of 2, a wrong window or a wrong starting level in the bench would therefore show as a disagreement. The rebuilt figure must lie within 25 % of `kickback_mv` at each corner.

### Method

The quench node floats, so its charge is kept. When the drain P and the source `TAIL` of the pair device on `INP` move, the device's gate charge changes by C_gd·dV_P + C_gs·dV_TAIL, and `INP` moves by that charge over all that it holds:

    dV_INP = (C_gd·dV_P + C_gs·dV_TAIL) / (cj + C_in)

C_gd and C_gs include the overlap capacitances, so C_gd = `cgdo` − `cgd` and C_gs = `cgso` − `cgs` in ngspice's device quantities, whose intrinsic `cgd` and `cgs` are derivatives of the gate charge and negative. C_in is the gate capacitance of the pair device (`cgg` + `cgdo` + `cgso` + `cgbo`) plus `cdd` + `capbd` + `cgdo` of the precharge PMOS and of the quencher. cj is the pixel's 50 fF. Where P lies below `TAIL`, ngspice gives `cgd` and `cgs` in the device's own frame, with drain and source exchanged, and the script exchanges them back. Every quantity includes the device multiplier m.

The gate-drain charge alone, C_gd·dV_P / (cj + C_in), falls well short of the kick. When `CLK` rises, `TAIL` falls from its reset level to ground and a channel forms under the floating gate. The charge of that channel comes through C_gs and exceeds the charge through C_gd, so the check sums both terms.

The deck repeats the stimulus of `benches/kickback.sp` for both cases and writes the transient of `CLK`, `INP`, the outputs, P and `TAIL` with the device quantities at every time point. The post script finds the window and checks the decision with the functions of `benches/kickback_post.py`. It then sums dV_INP step by step over the window, with the capacitances of each step taken as the mean of its two ends, and prints the greatest magnitude of the sum, over both cases, as `charge_kickback_mv`. `gate_drain_mv` is the part of that sum that came through C_gd, read at the same instant.

A second copy of the comparator and the pixel in the same deck confirms the quantities. Its `INP`, P and `TAIL` are held by sources at the levels of the last time point of the transient at or before two instants, just before the clock edge (`tgate`/2 − `tedge`/0.8, reset, `CLK` low) and at the end of the evaluation (`tgate` − `tedge`/0.8, evaluated, `CLK` high). The precharge PMOS is off in both. A small-signal run at 1 GHz with 1 V on one held node at a time gives the charge per volt that `INP` takes, which is cj + C_in when `INP` is driven, C_gd when P is driven and C_gs when `TAIL` is driven. The script stops if any of them differs by more than 2 % from the same sum of the copy's device quantities. From these readings it also forms the two-state form of the estimate, with the mean of the two states' capacitances and the swings between them, and prints it as `two_state_mv`. This form is compared with the step of `INP` between the same two instants.

The script stops with status 1 and prints no figure if a file is missing, empty or garbled, if a state is missing or given twice, if cj differs between rows, if the clock or the decision fails the rules of the kickback bench, if the window holds no time point, if `INP` would hold no capacitance, or if the quantities disagree with the small-signal reading. `tests/test_kickback_charge_post.py` holds its tests.

### Results

Every figure in this section was made on 2026-12-20 on `build/netlist/gated_comparator.spice` (sha256 46c37f69149e09d15894bca394e7bb997a4b685b3ec208109d10b0b343782cff) by

    signoff sim signoff/cross_checks.toml kickback kickback_charge --schematic --corner tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85 -j 2 --out build/checks/kickback/run

Apart from its path comments, this file was identical to the netlist that `PYTHONPATH=src python3 -m rastel build -j 2 -o build/checks/kickback/views gated_comparator` wrote from the working tree at commit 9a7ce4b. The quantities of each corner are logged in `build/checks/kickback/run/spec/kickback_charge/CORNER/post.log`, and `kickback_mv` in `build/checks/kickback/run/spec/kickback/CORNER/post.log`. The armed case gave the greater estimate in every corner.

| Corner | `kickback_mv` (mV) | `charge_kickback_mv` (mV) | Estimate against bench | `gate_drain_mv` (mV) | Share of the estimate through C_gd |
|---|---|---|---|---|---|
| tt_m40 | 179.896 | 180.65 | +0.4 % | 67.33 | 37.3 % |
| tt_85 | 200.599 | 201.252 | +0.3 % | 73.05 | 36.3 % |
| ss_m40 | 171.990 | 172.453 | +0.3 % | 64.39 | 37.3 % |
| ss_85 | 193.853 | 194.072 | +0.1 % | 70.38 | 36.3 % |
| ff_m40 | 187.736 | 188.676 | +0.5 % | 70.27 | 37.2 % |
| ff_85 | 204.471 | 207.531 | +1.5 % | 75.49 | 36.4 % |

The estimate agrees with the bench within 1.5 % at every corner. The transient of the check read the same peaks as the bench to the logged digits, so both decks see the same waveform. The gate-drain term alone reads 36 % to 37 % of the estimate, so a check built on C_gd·dV_P alone would have read the correct bench a factor of 2.7 low.

The quantities of the armed case at its peak, as the script logs them:

| Quantity | tt_m40 | tt_85 | ss_m40 | ss_85 | ff_m40 | ff_85 |
|---|---|---|---|---|---|---|
| dV_P, P from the start of the window to its lowest level (V) | −1.254 | −1.255 | −1.255 | −1.258 | −1.253 | −1.250 |
| Charge through C_gd (fC) | −4.475 | −4.841 | −4.266 | −4.651 | −4.685 | −5.015 |
| Charge through C_gs (fC) | −7.186 | −8.078 | −6.834 | −7.767 | −7.524 | −8.361 |
| C_in at the start of the window (fF) | 6.563 | 6.706 | 6.466 | 6.480 | 6.668 | 7.078 |
| C_in at the peak (fF) | 17.30 | 17.10 | 17.17 | 16.97 | 17.42 | 17.23 |
| Peak of the estimate at (ns) | 4.021 | 4.026 | 4.026 | 4.026 | 4.021 | 4.021 |

The charge through C_gs is 1.6 to 1.7 times the charge through C_gd. C_in grows by more than 10 fF during the decision, because the gate capacitance of the pair device rises as its channel forms, so it cannot be taken from one operating point.

The held case, read in the same runs:

| Corner | Held peak, bench (mV) | Held estimate (mV) | Estimate against bench | Through C_gd (mV) |
|---|---|---|---|---|
| tt_m40 | −87.61 | −87.57 | 0.0 % | −40.45 |
| tt_85 | −108.7 | −109.4 | +0.6 % | −46.50 |
| ss_m40 | −80.92 | −80.86 | −0.1 % | −37.91 |
| ss_85 | −103.5 | −103.5 | 0.0 % | −44.24 |
| ff_m40 | −94.09 | −94.11 | 0.0 % | −42.83 |
| ff_85 | −109.7 | −115.1 | +4.9 % | −48.72 |

The estimate leaves out leakage, which is strongest at ff_85. There the held node rose from `vref` at its release to 0.702898 V at the start of the window, 2.9 mV in under 1 ns. A drift at that rate over the 2 ns to the peak would account for the 5.4 mV by which the estimate exceeds the bench.

The held copy confirmed the device quantities. In all 72 readings (two cases, two states, three capacitances, six corners) the quantities agreed with the small-signal reading within 0.35 %, against the script's limit of 2 %. At tt_m40 the readings were:

| Case and state | cj + C_in by AC (fF) | from the quantities (fF) | C_gd by AC (fF) | from the quantities (fF) | C_gs by AC (fF) | from the quantities (fF) |
|---|---|---|---|---|---|---|
| armed, reset | 56.57 | 56.57 | 1.451 | 1.451 | 2.439 | 2.439 |
| armed, evaluated | 67.22 | 67.22 | 8.035 | 8.054 | 7.780 | 7.761 |
| held, reset | 56.61 | 56.61 | 1.402 | 1.402 | 2.062 | 2.062 |
| held, evaluated | 64.95 | 64.95 | 7.205 | 7.212 | 5.932 | 5.925 |

No held state had P below `TAIL`, so these readings did not exercise the exchange of `cgd` and `cgs`. In the transients P lay below `TAIL` only in the armed case at tt_m40, late in the evaluation and with both within a microvolt of ground, where neither moves. The exchange is covered by the tests.

The two-state form of the armed case, against the step of `INP` from just before the edge to the end of the evaluation:

| Corner | C_gd (fF) | dV_P (V) | C_gs (fF) | dV_TAIL (V) | cj + C_in (fF) | Two-state estimate (mV) | Through C_gd (mV) | Step of `INP` (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_m40 | 4.743 | −1.200 | 5.109 | −0.8463 | 61.90 | −161.8 | −91.96 | −166.3 |
| tt_85 | 4.781 | −1.200 | 5.080 | −1.011 | 61.85 | −175.8 | −92.73 | −186.0 |
| ss_m40 | 4.680 | −1.200 | 5.043 | −0.8155 | 61.78 | −157.5 | −90.91 | −158.5 |
| ss_85 | 4.719 | −1.200 | 4.963 | −0.9924 | 61.67 | −171.7 | −91.83 | −178.9 |
| ff_m40 | 4.807 | −1.200 | 5.176 | −0.8771 | 62.02 | −166.2 | −93.02 | −174.3 |
| ff_85 | 4.844 | −1.198 | 5.221 | −1.024 | 62.11 | −179.5 | −93.45 | −190.6 |

The two-state estimate, printed as `two_state_mv` for the worst case, reads 0.7 % to 5.8 % under the step in the armed case. Against the step-by-step sum it puts more charge through C_gd and less through C_gs (at tt_m40, 5.69 fC and 4.32 fC to the end of the evaluation, against 4.48 fC and 7.19 fC to the peak), and the two errors largely cancel. In the held case the same form reads 33 % to 56 % over the step (−113.9 mV against −75.82 mV at tt_m40), so it is logged but not used as the check.

## Noise figure against a known source, trrandom and hand calculations

The `noise` bench (`doc/noise.md`) was compared with second means for its fit, its noise source, the input pair's share and the latch and reset shares. The second means are the decks `benches/checks/noise_known.sp`, `benches/checks/noise_random.sp`, `benches/checks/noise_shares.sp` and `benches/checks/noise_stop.sp` with the post script `benches/checks/noise_check_post.py`, listed as `noise_known`, `noise_random`, `noise_shares` and `noise_stop` in `signoff/cross_checks.toml` and run by hand with `signoff sim`. The first two take their decisions as the bench does, each in a transient of its own that starts from the operating point; `noise_random` ends them when the outputs are 20 mV apart, as the bench does, and `noise_known`, whose inputs are larger, when one output falls below 0.2 V. The fourth checks the bench's end of a decision. The bench figures that they are compared with come from the run in `doc/noise.md` (`build/checks/noise/bench_a7`). Every run below was made on 2026-12-21 on `build/netlist/gated_comparator.spice` with the sizes of attempt a7 (sha256 15fbc488edf3b26c04f7f95252ec7c3422c8e2d624254c960624011f287c9073), except where a run on the extracted netlist or an earlier one is named. The runs on the netlist of a6 are kept in `build/checks/noise/superseded`.

| Check | Second means | Corners | Result |
|---|---|---|---|
| probit fit | a held Gaussian input of 4 mV | tt -40 C, ff 85 C | 3.927 ± 0.317 mV, within one standard error |
| end of a decision | the same decisions run on until one output falls below 0.2 V | all six, schematic and extracted | no split went more than 7.7 mV the other way of its final sign, against the 20 mV end |
| `trnoise` | `trrandom` of the same density | all six | within 2 combined standard errors at every corner (−0.67 to +1.86); with the netlist of a6 on 2026-12-20, 2.33 at ss 85 C |
| pair share | 4kTγ/gm over the integration time by hand | all six | between the hand values over `t_int` and over the decision delay at every corner |
| latch share | charge kicks along a decision | tt -40 C, ss 85 C, ff 85 C | within one standard error at each; with the netlist of a6 on 2026-12-20, 3.1 and 4.0 standard errors under it at ss 85 C and ff 85 C |
| reset share | the switches' own noise through a copy of the core | tt -40 C, ss 85 C, ff 85 C | 0.76 to 0.95 of the bench's kT/C share |

`tests/test_noise_check_post.py` holds the tests of the post script.

### Probit fit against a known Gaussian

`noise_known.sp` takes the bench's 400 decisions with no noise source but a Gaussian of 4 mV on INP, several times the comparator's own noise. Before each decision the control script draws a value with `sgauss`, which follows the run's seed, and holds it on INP for the whole decision, so each decision is the sign of the step plus the draw. The steps are 0, ±4 mV and ±8 mV, 80 decisions each, and each decision ends when one output falls below 0.2 V (End of a decision, above). The deck also writes every draw, and the post script logs their spread. The post script (`known`) fits the decisions with the bench's own code and prints `known_fit_mv` and `known_error_mv`.

    signoff sim signoff/cross_checks.toml noise_known --schematic --corner tt_m40,ff_85 -j 2 --out build/checks/noise/known

| Corner | Known sigma (mV) | Fit (mV) | Standard error (mV) | Fit less known, in standard errors | Spread of the 400 draws (mV) |
|---|---|---|---|---|---|
| tt -40 C | 4 | 3.927 | 0.317 | −0.23 | 3.989 |
| ff 85 C | 4 | 3.927 | 0.317 | −0.23 | 3.989 |

The fit recovers the known sigma within its standard error. Both corners give the same decisions, because the draws follow the fixed seed and the comparator's offset is far below 4 mV. A fit off by a factor of 2 would read 7.9 mV or 2.0 mV.

### End of a decision

A decision of the bench ends when its outputs are 20 mV apart, and its sign is read there. `noise_stop.sp` checks that a split of that size no longer turns. It repeats the bench's bias run and `.noise` and takes the bench's 400 decisions with `trnoise` on INP, but ends each as the bench did until 2026-12-21, when one output falls below 0.2 V or else 100 ps before the clock would fall. Each decision writes its final outputs with the greatest and least split `v(outp) − v(outn)` of its run. The post script (`stop`) fits the decisions as the bench does and counts, for stop levels of 10, 20, 50, 100 and 200 mV, the decisions whose split passed the level on the side opposite their final sign, each of which a run stopped at that level could have read the other way. A decision whose outputs end under 1 mV apart counts where its split passed the level on either side. The check was run on the schematic and, with the same deck, on the netlist that `signoff extract` wrote from the layout (copied to /tmp/extnet):

    signoff sim signoff/cross_checks.toml noise_stop --schematic --corner tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85 -j 6 --out build/checks/noise/stop_a7
    signoff sim signoff/cross_checks.toml noise_stop --schematic -D netlists=/tmp/extnet --corner tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85 -j 6 --out build/checks/noise/stop_a7_extracted

| Corner | Fitted sigma, schematic (mV) | Undecided at the end | At risk at 10 / 20 / 50 / 100 / 200 mV | Greatest split the other way, schematic / extracted (mV) |
|---|---|---|---|---|
| tt -40 C | 0.358 ± 0.029 | 0 / 1 | 0 / 0 / 0 / 0 / 0 | 5.7 / 1.3 |
| tt 85 C | 0.522 ± 0.042 | 0 / 0 | 0 / 0 / 0 / 0 / 0 | 6.3 / 1.1 |
| ss -40 C | 0.354 ± 0.029 | 1 / 2 | 0 / 0 / 0 / 0 / 0 | 7.7 / 2.5 |
| ss 85 C | 0.528 ± 0.043 | 0 / 0 | 0 / 0 / 0 / 0 / 0 | 6.6 / 1.3 |
| ff -40 C | 0.335 ± 0.028 | 0 / 0 | 0 / 0 / 0 / 0 / 0 | 6.0 / 1.9 |
| ff 85 C | 0.551 ± 0.044 | 0 / 0 | 0 / 0 / 0 / 0 / 0 | 6.0 / 1.2 |

The at-risk counts are those of both runs. The last column was read from each corner's `noise_stop_decisions.dat` with awk and is not printed by the post script. No split of the 4800 decisions went more than 7.7 mV the other way of its final sign, so the bench's 20 mV end leaves a factor of 2.6, and every decision it reads has the sign that the longer run gives. The undecided decisions ended with their outputs under 1 mV apart at the end of the run, and their splits passed 10 mV on neither side. The same check on the netlist of a6 (`build/checks/noise/superseded/stop_2026-12-21_a6`) gave at most 7.4 mV, which first set the end at 50 mV.

The wrong-way swing grows with the input. A decision at +1 mV, +8 mV and +20 mV on the schematic at tt -40 C, run by hand in /tmp (not kept), swung the split to −3.3 mV, −25.5 mV and −58.6 mV before it turned, because `P` falls first and pulls `OUTP`, the gate of the NMOS latch device on `P`, down with it. The bench's inputs stay within a few times `σe`, under 2 mV, but those of the known-Gaussian check reach 20 mV. With a 20 mV end the known-Gaussian check read its decisions the wrong way at tt -40 C and fitted 7.97 mV for the known 4 mV at ff 85 C (run of 2026-12-21, not kept), so that deck ends its decisions when one output falls below 0.2 V. `tests/test_noise_check_post.py` holds a high and a low decision whose split went the other way 0.1 mV short of 50 mV and 0.1 mV past it, which the script must count only in the second case, and the same counted at 20 mV and not at 100 mV.

### trnoise against trrandom

`noise_random.sp` repeats the bench's bias run and `.noise`, then takes the bench's 400 decisions twice, first with `trnoise` of amplitude `NA` and 25 ps sample time in series with INP and then with `trrandom`, which holds a Gaussian value of sigma `NA` for each 25 ps. Held samples and samples joined by straight lines have the same density well below 40 GHz, so both runs must give the same sigma. `trrandom` draws 8.7 ps off the 25 ps grid of `trnoise` and passes through 2.5 ps of RC, because an abrupt `trrandom` step stopped a run at ff 85 C with "timestep too small". The RC leaves its density unchanged below 10 GHz, and its resistor is noiseless so that it does not add to the `.noise` run. `trrandom` continues its sequence from one transient to the next, so each decision sees new values. The post script (`random`) fits both runs and prints their difference and combined standard error.

    signoff sim signoff/cross_checks.toml noise_random --schematic --corner tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85 -j 4 --out build/checks/noise/random

| Corner | `trnoise` (mV) | `trrandom` (mV) | Difference (mV) | Combined standard error (mV) | Difference in standard errors |
|---|---|---|---|---|---|
| tt -40 C | 0.357 ± 0.029 | 0.322 ± 0.027 | +0.035 | 0.040 | +0.87 |
| tt 85 C | 0.542 ± 0.044 | 0.557 ± 0.045 | −0.015 | 0.063 | −0.24 |
| ss -40 C | 0.323 ± 0.027 | 0.312 ± 0.026 | +0.011 | 0.037 | +0.29 |
| ss 85 C | 0.527 ± 0.043 | 0.423 ± 0.036 | +0.104 | 0.056 | +1.86 |
| ff -40 C | 0.399 ± 0.032 | 0.404 ± 0.032 | −0.005 | 0.046 | −0.10 |
| ff 85 C | 0.501 ± 0.041 | 0.541 ± 0.044 | −0.040 | 0.060 | −0.67 |

The two agree within twice the combined standard error at every corner. Had `trnoise` taken its amplitude as anything but the RMS of its samples, for example as a density twice as large, its sigma would move by 41 %, 3.4 to 3.9 combined standard errors at each corner. The run on the netlist of a6 with the 50 mV end (`build/checks/noise/superseded/random_2026-12-21_50mv`) gave −0.98 to +1.73.

The run of 2026-12-20 (`build/checks/noise/superseded/random_2026-12-20`), whose decisions ended when one output fell below 0.2 V, missed the bound at ss 85 C: `trnoise` 0.378 ± 0.036 mV against `trrandom` 0.509 ± 0.043 mV, −2.33 combined standard errors. Its other corners gave −0.59, −0.57, −1.49, +0.87 and −0.02. That miss stays listed: it was not run again with that deck and netlist. Over this check, the bench and the `noise_stop` check, the `trnoise` sigma at ss 85 C spread from 0.378 mV to 0.632 mV in four runs of 2026-12-20 and read 0.524, 0.532 and 0.555 mV in the three of 2026-12-21. At tt 85 C it read 0.425 and 0.490 mV on 2026-12-20 and 0.510, 0.542 and 0.616 mV on 2026-12-21. That is a spread of about 1.5 to 2 times the standard errors of 0.04 mV to 0.05 mV. That spread is not explained and stays open. A test on 2026-12-21 of 12 transients of a lone `trnoise` source in one ngspice run found no repeated value among their samples at 50 ps, 100 ps and 150 ps, so a sequence that restarts with each transient is not the cause. The `trrandom` sigma of a corner also differs between runs with the same seed, because a decision that ends at another time uses another part of the sequence.

### Input pair against a hand calculation

Each device of the pair contributes an input-referred density of 4kTγ/gm, so the pair's differential input sees `S = 8kTγ/gm`, and white noise of one-sided density `S` averaged over a time `t` has the sigma `sqrt(S / (2t))`. The numbers below are those of the bench run in `doc/noise.md`:

    signoff sim signoff/cross_checks.toml noise --schematic --corner tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85 -j 4 --out build/checks/noise/bench_a7

gm is the gain of its `.noise` run, `t_int` runs from the clock edge to latch turn-on, and the decision delay is `delay_ps` of the decision bench at 10 mV (`doc/sizing.md`, attempt a7 at every corner, run `build/checks/resize_schematic`). The `.noise` density corresponds to γ = S·gm / 8kT.

| Corner | T (K) | gm (µS) | γ of `.noise` | `t_int` (ps) | Delay (ps) | sqrt(S / 2t_int) (mV) | sqrt(S / 2·delay) (mV) | Fitted pair share (mV) |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 233.15 | 565.9 | 1.63 | 254.6 | 454 | 0.382 | 0.286 | 0.304 ± 0.026 |
| tt 85 C | 358.15 | 570.9 | 1.90 | 220.2 | 391 | 0.547 | 0.411 | 0.528 ± 0.043 |
| ss -40 C | 233.15 | 386.7 | 1.58 | 384.1 | 701 | 0.370 | 0.274 | 0.274 ± 0.024 |
| ss 85 C | 358.15 | 450.5 | 1.90 | 289.4 | 506 | 0.537 | 0.406 | 0.529 ± 0.043 |
| ff -40 C | 233.15 | 766.2 | 1.65 | 180.9 | 320 | 0.392 | 0.295 | 0.377 ± 0.031 |
| ff 85 C | 358.15 | 701.2 | 1.90 | 170.8 | 315 | 0.560 | 0.412 | 0.526 ± 0.043 |

As an example at tt -40 C, 8kT is 2.575e-20 J, and with γ = 1.63 and gm = 565.9 µS the density is 7.42e-17 V²/Hz against the 7.423e-17 V²/Hz of `.noise`. Over 254.6 ps this gives sqrt(7.423e-17 / 5.092e-10) = 0.382 mV. The kit's model gives γ of 1.58 to 1.90 at this bias, 2.4 to 2.9 times the long-channel 2/3. With γ = 2/3 the hand sigma over `t_int` would be 0.24 mV to 0.33 mV.

At every corner the fitted share lies between the hand values over `t_int` and over the decision delay, at ss -40 C on the value over the delay. The pair thus integrates its noise over an effective time near or after the latch's turn-on, S / 2σ² of 194 ps to 701 ps. This is expected, because the pair's current keeps reaching P and Q through the first part of regeneration, while the decision is still open. Half the fitted variance would move the share below this range at every corner, and twice it above the range at every corner. With the netlist of a6 on 2026-12-20 the share at tt 85 C lay 0.26 standard errors under the value over the delay.

### Latch and reset shares against a second means

`noise_shares.sp` finds each share a second way and its post script (`shares`) prints `shares_latch_mv`, `shares_reset_mv` and `shares_reset_error_mv`. Unlike the bench, it runs many clock cycles in one transient, with bench-only switches that equalize P, Q, OUTP and OUTN early in each reset, as the bench did at commit a8c698b.

The latch share is found from charge kicks instead of injected noise. The deck repeats the bench's density of the NMOS and PMOS latch device at 31 instants, 50 ps apart from the rising edge. In a noise-free run it then kicks 5 aC across the NMOS device on OUTN (OUTN to P) and across the PMOS device on OUTN (VDD to OUTN), one kick a cycle at each of the 31 instants, and reads the split at its own reading instant. With `h(t)` the split per coulomb of a kick at `t`, a white current of one-sided density `S(t)` gives the split a variance of the integral of `S(t)·h(t)²/2`. Summed over both devices by the trapezoid rule on the 50 ps grid and doubled for the devices on OUTP, which the symmetric circuit makes equal, it is referred to the input through the gain of the same run.

The reset share is found from the switches' own noise instead of kT/C. A copy of the core built from the sub-cells, with a supply of its own, has a `trnoise` source in series with each reset switch. Its density is `s_i / g²`, where `s_i` is the `.noise` current density of the switch's node in reset and `g` the node's conductance there, both at 1 MHz. The copy takes 64 decisions at zero input after a warm-up cycle, and the spread of its split at the reading instant, divided by the copy's own gain there, is the share.

    signoff sim signoff/cross_checks.toml noise_shares --schematic --corner tt_m40,ss_85,ff_85 -j 3 --out build/checks/noise/shares

| Corner | Latch, bench (mV) | Latch, kicks (mV) | Difference in standard errors | Reset, kT/C (mV) | Reset, switch noise (mV) | Ratio |
|---|---|---|---|---|---|---|
| tt -40 C | 0.060 ± 0.008 | 0.065 | −0.59 | 0.075 | 0.066 ± 0.006 | 0.88 |
| ss 85 C | 0.125 ± 0.016 | 0.129 | −0.27 | 0.126 | 0.121 ± 0.011 | 0.95 |
| ff 85 C | 0.165 ± 0.021 | 0.181 | −0.79 | 0.143 | 0.109 ± 0.010 | 0.76 |

The bench's shares are those of the run `build/checks/noise/bench_a7` in `doc/noise.md`, and the kicks and the switches' noise come from

    signoff sim signoff/cross_checks.toml noise_shares --schematic --corner tt_m40,ss_85,ff_85 -j 3 --out build/checks/noise/shares

on the same netlist. The two latch shares agree within one standard error at the three corners. The reset row of this netlist also holds the equalising switches EPQ and EOUT, which lie between the row's pins, so in the copy the series sources carry their noise as well as that of the four reset switches. With the netlist of a6 the shares check of 2026-12-20 (`build/checks/noise/superseded/shares_2026-12-20`) gave kicks of 0.070, 0.137 and 0.193 mV and switch-noise shares of 0.71 to 0.79 of kT/C. The bench run of 2026-12-21 on that netlist gave latch shares within one standard error of those kicks, but the bench run of 2026-12-20 gave 0.070 ± 0.009, 0.098 ± 0.012 and 0.128 ± 0.016 mV, +0.01, −3.1 and −4.0 standard errors from them, so it missed at both 85 C corners; those two misses stay listed. On that netlist a bench run with the clock edge at 100 ps gave 0.124 ± 0.016 mV at ss 85 C and 0.184 ± 0.023 mV at ff 85 C, three more runs of the ff 85 C deck gave 0.157, 0.199 and 0.203 mV, and one of 128 latch decisions gave 0.188 ± 0.012 mV, all within 1.8 standard errors of the kicks. These were run by hand in /tmp from the bench run's `run.sp` and are not kept. So the bench's latch share spreads more from run to run than its standard error, sqrt(1/62) of the share, gives. The latch share is under a fifth of the total, and the kicks' value in its place would raise `sigma_mv` by at most 0.005 mV in the run of a7 (at ff 85 C).

The reset share from the switches' noise is 0.76 to 0.95 of the bench's kT/C share, and was 0.71 to 0.79 with the netlist of a6. The run of commit a8c698b showed one cause. The kit's model gives the on switch a current density of 0.76 to 0.80 of 4kTg, so its node holds 0.76 to 0.80 of kT/C, about 0.88 of the sigma. The rest was not measured separately. A source in series with the switch makes its noise current fall with g² rather than g while the switch opens, so the node keeps less than its equilibrium noise. The bench's kT/C share is therefore the larger of the two. With the smaller reset share the total would fall by at most 0.008 mV (at ff 85 C), against its standard error of 0.040 mV.
