* gated comparator: probit fit of a known Gaussian input, 4 mV drawn anew for each decision

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param edge={tedge/0.8}
.param decisions=400 known=4m
.csparam period={tgate}
.csparam count={decisions}
.csparam spread={known}
.csparam reference={vref}

xdut inp inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}
vinn inn 0 {vref}
cp outp 0 {cload}
cn outn 0 {cload}

* the clock of benches/noise.sp
bclk clk 0 v = {vdd} * max(0, min(1, min((time - tgate/2)/edge + 0.5,
+ min((time - tgate*floor((time - edge)/tgate) - tgate/2)/edge + 0.5,
+ (tgate - time + tgate*floor((time - edge)/tgate))/edge + 0.5))))

* Steps of 0, +1, -1, +2 and -2 times the known sigma in turn from the second cycle, as in noise.sp. trrandom
* draws a new Gaussian value a quarter period into each cycle and holds it for the whole decision. The draw
* comes 7 ps after the step and passes through 20 ps of RC, because a draw at the step's own breakpoint
* stopped the run at ff 85 C with "timestep too small".
vbase inbase 0 {vref}
vstep instep inbase dc 0 pwl(0 0 {tgate - 10p} 0 {tgate} {known} {2*tgate - 10p} {known} {2*tgate} {-known}
+ {3*tgate - 10p} {-known} {3*tgate} {2*known} {4*tgate - 10p} {2*known} {4*tgate} {-2*known}
+ {5*tgate - 10p} {-2*known} {5*tgate} 0) r=0 td={1.25*tgate + 1.7p}
vknown drawn 0 dc 0 trrandom(2 {tgate} {1.25*tgate + 8.7p} {known} 0)
rknown drawn smooth 1k noisy=0
cknown smooth 0 20f
eknown inp instep smooth 0 1

* the bench-only equalizing switches of noise.sp
vforce force 0 dc 0 pwl(0 0 50p 0 60p 1 250p 1 260p 0 {tgate} 0) r=0 td={tgate + 1.7p}
sfp xdut.p vdd force 0 equalize
sfq xdut.q vdd force 0 equalize
sfo outp vdd force 0 equalize
sfn outn vdd force 0 equalize
.model equalize sw vt=0.5 vh=0 ron=100 roff=1e15

.control
set num_threads=1
let mults = vector(5)
let mults[1] = 1
let mults[2] = -1
let mults[3] = 2
let mults[4] = -2
let decided = vector(5) * 0
let highs = vector(5) * 0
let j = 0
let k = 0
echo "sigma $&spread" > noise_known.dat

save v(outp) v(outn) v(inp)
let stop = (count + 1) * period
tran 5p $&stop
linearize v(outp) v(outn) v(inp)
echo "* decision step input v(outp) v(outn)" > noise_decisions.dat
echo "* decision drawn" > noise_known_draws.dat
let const.k = 0
while const.k < count
  let at = (const.k + 2) * period - 100p
  let index = floor(at / 5p + 0.5)
  let vp = v(outp)[$&index]
  let vn = v(outn)[$&index]
  let m = const.k - 5 * floor(const.k / 5)
  let x = const.mults[$&m] * spread
  echo "$&const.k $&m $&x $&vp $&vn" >> noise_decisions.dat
  let drawn = v(inp)[$&index] - reference - x
  echo "$&const.k $&drawn" >> noise_known_draws.dat
  let const.decided[$&m] = const.decided[$&m] + 1
  if vn < vp
    let const.highs[$&m] = const.highs[$&m] + 1
  end
  let const.k = const.k + 1
end
echo "* step input decisions high" > noise_counts.dat
let const.j = 0
while const.j < 5
  let x = const.mults[$&const.j] * spread
  let n = const.decided[$&const.j]
  let h = const.highs[$&const.j]
  echo "$&const.j $&x $&n $&h" >> noise_counts.dat
  let const.j = const.j + 1
end
.endc
.end
