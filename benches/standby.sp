* gated comparator: supply current with the clock stopped low, then stopped high
* Two decisions, then the clock stops; the supply current goes to standby_low.dat and standby_high.dat for benches/post.py,
* which averages it from 100 ns after the last edge to the end of the run.

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
* high = 1 leaves the clock high after its third rise
.param high=0
.param ramp={tedge/0.8}
.param rise1={tgate/2 - ramp/2} fall1={tgate - ramp/2} rise2={3*tgate/2 - ramp/2} fall2={2*tgate - ramp/2}
.param rise3={5*tgate/2 - ramp/2}

xdut inp inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 {rise1} 0 {rise1 + ramp} {vdd} {fall1} {vdd} {fall1 + ramp} 0 {rise2} 0 {rise2 + ramp} {vdd}
+ {fall2} {vdd} {fall2 + ramp} 0 {rise3} 0 {rise3 + ramp} {high*vdd})
vinp inp 0 {vref + overdrive}
vinn inn 0 {vref}
cp outp 0 {cload}
cn outn 0 {cload}

.control
set num_threads=1
tran 5p 260n
let idd = -i(vvdd)
wrdata standby_low.dat v(clk) idd
alterparam high = 1
reset
tran 5p 260n
let idd = -i(vvdd)
wrdata standby_high.dat v(clk) idd
.endc
.end
