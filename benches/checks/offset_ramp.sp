* gated comparator: input offset from a slow differential ramp, one decision per gate cycle

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param window=0.024 cycles=384
.param edge={tedge/0.8}
.csparam period={tgate}
.csparam count={cycles}
.csparam stop={cycles*tgate}

xdut inp inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}
* INP - INN rises linearly from -window to +window over the whole run
vinp inp 0 pwl(0 {vref - window/2} {cycles*tgate} {vref + window/2})
vinn inn 0 pwl(0 {vref + window/2} {cycles*tgate} {vref - window/2})
cp outp 0 {cload}
cn outn 0 {cload}

* The clock is written as a function of time with the edges of offset.sp's pulse source, because
* under tran 5p the pulse source stopped this run with "timestep too small" at its eighth falling edge.
bclk clk 0 v = {vdd} * max(0, min(1, min((time - tgate/2)/edge + 0.5,
+ min((time - tgate*floor((time - edge)/tgate) - tgate/2)/edge + 0.5,
+ (tgate - time + tgate*floor((time - edge)/tgate))/edge + 0.5))))

.control
set num_threads=1
tran 5p $&stop

* one row per cycle
let k = 0
while k < count
  * input at the middle of the rising clock edge, outputs 100 ps before the middle of the falling one
  let tin = (k + 0.5) * period
  let tout = (k + 1) * period - 100p
  meas tran vinp find v(inp) at=$&tin
  meas tran vinn find v(inn) at=$&tin
  meas tran vp find v(outp) at=$&tout
  meas tran vn find v(outn) at=$&tout
  let vd = vinp - vinn
  echo "$&k $&vd $&vp $&vn" >> offset_ramp.dat
  let k = k + 1
end
.endc
.end
