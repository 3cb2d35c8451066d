* comparator with rising outputs: decision delay, settled time and energy per decision
* Four gate cycles at vref +- overdrive with both signs from the operating point, then the clock idles low for
* tidle and a fifth cycle decides. The waveforms go to decision_wave.dat for benches/sizing/decision_rise_post.py.

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param ramp={tedge/0.8} tidle=1u
.param late={4*tgate + tidle}
.csparam idle_from={4.5*tgate} idle_to={late} run_end={late + tgate + ramp/2}

xdut inp inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}

* four periods of tgate, low for the first half of each, then the fifth period late
vclk clk 0 pwl(0 0
+ {0.5*tgate - ramp/2} 0 {0.5*tgate + ramp/2} {vdd} {tgate - ramp/2} {vdd} {tgate + ramp/2} 0
+ {1.5*tgate - ramp/2} 0 {1.5*tgate + ramp/2} {vdd} {2*tgate - ramp/2} {vdd} {2*tgate + ramp/2} 0
+ {2.5*tgate - ramp/2} 0 {2.5*tgate + ramp/2} {vdd} {3*tgate - ramp/2} {vdd} {3*tgate + ramp/2} 0
+ {3.5*tgate - ramp/2} 0 {3.5*tgate + ramp/2} {vdd} {4*tgate - ramp/2} {vdd} {4*tgate + ramp/2} 0
+ {late + 0.5*tgate - ramp/2} 0 {late + 0.5*tgate + ramp/2} {vdd} {late + tgate - ramp/2} {vdd} {late + tgate + ramp/2} 0)

* INP is above INN in the first, third and fifth decisions, so OUTP rises in those and OUTN in the others
vinn inn 0 {vref}
vinp inp 0 pwl(0 {vref + overdrive} {tgate} {vref + overdrive} {tgate + 10p} {vref - overdrive}
+ {2*tgate} {vref - overdrive} {2*tgate + 10p} {vref + overdrive} {3*tgate} {vref + overdrive}
+ {3*tgate + 10p} {vref - overdrive} {4*tgate} {vref - overdrive} {4*tgate + 10p} {vref + overdrive})
cp outp 0 {cload}
cn outn 0 {cload}

.control
set num_threads=1
* While the clock idles, nostepsizelimit lifts the 5 ps limit, so that the truncation error alone sets the
* step over the 1 us stretch. The stops fall tgate/2 clear of every clock edge.
stop when time > $&const.idle_from
tran 5p $&const.run_end
delete all
set nostepsizelimit
stop when time > $&const.idle_to
resume
delete all
unset nostepsizelimit
resume
let idd = -i(vvdd)
let iclk = -i(vclk)
wrdata decision_wave.dat v(clk) v(outp) v(outn) idd iclk
.endc
.end
