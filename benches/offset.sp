* gated comparator: signed input offset by bisection over +-64 mV in nine steps
* Each step is one reset and one evaluation at INP - INN = vos about vref; the steps go to offset_steps.dat for benches/post.py.

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param vos=0
* extra load on one output, for the load-mismatch runs
.param loadp=0 loadn=0
.param ramp={tedge/0.8}

xdut inp inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tgate/2 - ramp/2} {ramp} {ramp} {tgate/2 - ramp} {tgate})
vinp inp 0 {vref + vos/2}
vinn inn 0 {vref - vos/2}
cp outp 0 {cload + loadp}
cn outn 0 {cload + loadn}

.control
set num_threads=1
* search vectors live in the constant plot, which every later plot can see
let lo = -0.064
let hi = 0.064
let k = 0
let mid = 0
let positive = 0
while const.k < 9
  let const.mid = (const.lo + const.hi) / 2
  alterparam vos = $&const.mid
  reset
  tran 5p 4n
  meas tran vp find v(outp) at=3.9n
  meas tran vn find v(outn) at=3.9n
  * OUTN low: the input read as above the trip point, which therefore lies below mid
  let const.positive = vn lt vp
  echo "$&const.k $&const.mid $&vp $&vn $&const.positive" >> offset_steps.dat
  if const.positive
    let const.hi = const.mid
  else
    let const.lo = const.mid
  end
  let const.k = const.k + 1
end
.endc
.end
