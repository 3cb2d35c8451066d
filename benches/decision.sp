* gated comparator: decision delay, settled time, energy per decision and aperture
* Four gate cycles at vref +- overdrive with both signs, a fifth after the clock has idled low for tidle, then a
* search for the latest input reversal after the clock edge that still turns the decision over. Waveforms and
* search steps go to files for benches/post.py.

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
* alt selects the alternating input of the five cycles, flip the reversal at tflip after the clock edge
.param alt=1 flip=0 tflip=0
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

vinn inn 0 {vref}
vbase base 0 {vref}

* The sign changes as each of the first three periods ends and then holds, so the fifth decision repeats
* the fourth's sign. The first decision and the one after the idle stretch both start from rest, and
* they take opposite signs so that each sign is measured from rest as well as in alternation.
valt alt base pwl(0 {alt*overdrive} {tgate} {alt*overdrive} {tgate + 10p} {-alt*overdrive}
+ {2*tgate} {-alt*overdrive} {2*tgate + 10p} {alt*overdrive} {3*tgate} {alt*overdrive} {3*tgate + 10p} {-alt*overdrive})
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

* five cycles; a 1 ps step stalled at the falling clock edge (timestep too small), which 5 ps does not.
* While the clock idles, nostepsizelimit lifts the 5 ps limit so that the truncation error alone sets the
* step, and the 1 us stretch takes under a hundred points. ngspice reads the limit again at each resume,
* and each stop lands exactly on its time, tgate/2 clear of the clock's edges. A 5 ps step held through
* the stretch stalled at the fifth falling edge (timestep too small, ss -40 C).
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
