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
