* gated comparator: decision delay, energy per decision and aperture
* Four gate cycles at vref +- overdrive with both signs, then a search for the latest input reversal after the
* clock edge that still turns the decision over. Waveforms and search steps go to files for benches/post.py.

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
* alt selects the alternating input of the four cycles, flip the reversal at tflip after the clock edge
.param alt=1 flip=0 tflip=0
.param ramp={tedge/0.8}

xdut inp inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tgate/2 - ramp/2} {ramp} {ramp} {tgate/2 - ramp} {tgate})
vinn inn 0 {vref}
vbase base 0 {vref}
valt alt base pulse({alt*overdrive} {-alt*overdrive} {tgate} 10p 10p {tgate - 10p} {2*tgate})
vflip inp alt pwl(0 {flip*overdrive} {tgate/2 + tflip} {flip*overdrive} {tgate/2 + tflip + 10p} {-flip*overdrive})
cp outp 0 {cload}
cn outn 0 {cload}

.control
set num_threads=1
* search vectors live in the constant plot, which every later plot can see
let lo = 0
let hi = 1e-9
let k = 0
let t = 0
let follows = 0

* four cycles, the input changing sign in each reset phase; a 1 ps step stalled at the falling clock edge
* (timestep too small), which 5 ps does not
tran 5p 16n
let idd = -i(vvdd)
let iclk = -i(vclk)
wrdata decision_wave.dat v(clk) v(outp) v(outn) idd iclk

* aperture: the input starts at +overdrive and reverses to -overdrive tflip after the edge;
* a decision that follows the reversal (OUTP falls) was still open at tflip
alterparam alt = 0
alterparam flip = 1
while const.k < 10
  if const.k = 0
    let const.t = const.lo
  else
    if const.k = 1
      let const.t = const.hi
    else
      let const.t = (const.lo + const.hi) / 2
    end
  end
  alterparam tflip = $&const.t
  reset
  tran 5p 4n
  meas tran vp find v(outp) at=3.9n
  meas tran vn find v(outn) at=3.9n
  let const.follows = vp lt vn
  echo "$&const.k $&const.t $&vp $&vn $&const.follows" >> decision_aperture.dat
  if const.k > 1
    if const.follows
      let const.lo = const.t
    else
      let const.hi = const.t
    end
  end
  let const.k = const.k + 1
end
.endc
.end
