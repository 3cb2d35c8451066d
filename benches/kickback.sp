* gated comparator: disturbance of the SPAD quench node by one decision

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param ramp={tedge/0.8} tarm={tgate/4}
* held = 1 holds the quench node at vref through 1 kOhm until tarm and keeps the precharge PMOS off
.param held=0
.csparam stop={tgate + 1.1n}

.include $ROOT/benches/spad.sp

xdut inp inn clk outp outn vdd 0 gated_comparator
xpixel inp trig arm_b quench vdd 0 spad_pixel
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tgate/2 - ramp/2} {ramp} {ramp} {tgate/2 - ramp} {tgate})
vinn inn 0 {vref}
varm arm_b 0 pwl(0 {held*vdd} {tarm} {held*vdd} {tarm + ramp} {vdd})
vquench quench 0 0
vtrig trig 0 0
bhold inp 0 i = {held} * (time < {tarm}) * (v(inp) - {vref}) / 1k
cp outp 0 {cload}
cn outn 0 {cload}

.control
set num_threads=1

* armed at vdd
* A 1 ps step stalled at the falling clock edge, which 5 ps does not.
tran 5p $&stop
wrdata kickback_armed.dat v(clk) v(inp) v(outp) v(outn)

* held at vref
alterparam held = 1
reset
tran 5p $&stop
wrdata kickback_held.dat v(clk) v(inp) v(outp) v(outn)
.endc
.end
