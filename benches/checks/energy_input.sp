* gated comparator: energy per decision with INP held at the armed (1.2 V) and fired (0.2 V) levels
* The same rule as the decision bench: VDD times the charge from VDD and the positive part of the
* clock's charge, over the whole cycles from the second to the fourth clock rise, halved.

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param ramp={tedge/0.8}
.csparam supply={vdd}

xdut inp inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tgate/2 - ramp/2} {ramp} {ramp} {tgate/2 - ramp} {tgate})
vinn inn 0 {vref}
vinp inp 0 1.2
cp outp 0 {cload}
cn outn 0 {cload}

.control
set num_threads=1
let half = const.supply / 2
foreach level 1.2 0.2
  alter vinp dc=$level
  tran 5p 16n
  let idd = -i(vvdd)
  let iclk = -i(vclk)
  let iclk_in = iclk * (iclk gt 0)
  meas tran second when v(clk)=$&const.half rise=2
  meas tran fourth when v(clk)=$&const.half rise=4
  meas tran qdd integ idd from=$&second to=$&fourth
  meas tran qclk integ iclk_in from=$&second to=$&fourth
  meas tran lowp min v(outp) from=$&second to=$&fourth
  meas tran lown min v(outn) from=$&second to=$&fourth
  let energy = const.supply * (qdd + qclk) / 2 * 1e15
  let clock = const.supply * qclk / 2 * 1e15
  if $level = 1.2
    echo "energy_armed_fj = $&energy"
    echo "clock_armed_fj = $&clock"
    echo "armed_low_outp = $&lowp"
    echo "armed_low_outn = $&lown"
  else
    echo "energy_fired_fj = $&energy"
    echo "clock_fired_fj = $&clock"
    echo "fired_low_outp = $&lowp"
    echo "fired_low_outn = $&lown"
  end
end
.endc
.end
