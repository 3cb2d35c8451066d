* gated comparator: trnoise against trrandom of the same density, 400 decisions each

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param edge={tedge/0.8}
.param decisions=400
.param sample=25p spot=100meg
* set by alterparam before each transient
.param na=0 ra=0 unit=0
.csparam period={tgate}
.csparam supply={vdd}
.csparam count={decisions}
.csparam nt={sample}
.csparam spotfreq={spot}

xdut inp inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}
vinn inn 0 {vref}
cp outp 0 {cload}
cn outn 0 {cload}

* the clock of benches/noise.sp, which vhold lifts to vdd for the small-signal run
bclk clkb 0 v = {vdd} * max(0, min(1, min((time - tgate/2)/edge + 0.5,
+ min((time - tgate*floor((time - edge)/tgate) - tgate/2)/edge + 0.5,
+ (tgate - time + tgate*floor((time - edge)/tgate))/edge + 0.5))))
vhold clk clkb dc 0

* The steps of noise.sp, then trnoise and trrandom in series with INP. trrandom holds a Gaussian value of
* sigma ra for each sample time, and trnoise joins its samples by straight lines, so the two have the same
* density below the sample rate when ra equals na. The steps and vforce keep noise.sp's breakpoints, 1.7 ps
* off the trnoise grid, and trrandom draws 8.7 ps off it for the reason given there. The steps of trrandom
* pass through 2.5 ps of RC, which leaves its density unchanged below 10 GHz, because an abrupt trrandom
* step stopped noise_known.sp at ff 85 C with "timestep too small".
vbase inbase 0 {vref}
vstep instep inbase dc 0 pwl(0 0 {tgate - 10p} 0 {tgate} {unit} {2*tgate - 10p} {unit} {2*tgate} {-unit}
+ {3*tgate - 10p} {-unit} {3*tgate} {2*unit} {4*tgate - 10p} {2*unit} {4*tgate} {-2*unit} {5*tgate - 10p} {-2*unit}
+ {5*tgate} 0) r=0 td={1.25*tgate + 1.7p}
vrandom drawn 0 dc 0 trrandom(2 {sample} 8.7p {ra} 0)
rrandom drawn smooth 1k noisy=0
crandom smooth 0 2.5f
erandom inrandom instep smooth 0 1
vnoise inp inrandom dc 0 ac 1 trnoise({na} {sample} 0 0)

* the bench-only equalizing switches of noise.sp
vforce force 0 dc 0 pwl(0 0 50p 0 60p 1 250p 1 260p 0 {tgate} 0) r=0 td={tgate + 1.7p}
sfp xdut.p vdd force 0 equalize
sfq xdut.q vdd force 0 equalize
sfo outp vdd force 0 equalize
sfn outn vdd force 0 equalize
.model equalize sw vt=0.5 vh=0 ron=100 roff=1e15

* holders for the small-signal run, open (1e15 ohm) in every transient
vhp hp 0 dc {vdd}
vhq hq 0 dc {vdd}
vho ho 0 dc {vdd}
vhn hn 0 dc {vdd}
rhp hp xdut.p 1e15 noisy=0
rhq hq xdut.q 1e15 noisy=0
rho ho outp 1e15 noisy=0
rhn hn outn 1e15 noisy=0
hpq npq mpq vhp 1
hqp mpq 0 vhq -1

.control
set num_threads=1
* vectors here live in the constant plot, which every later plot can see
let mults = vector(5)
let mults[1] = 1
let mults[2] = -1
let mults[3] = 2
let mults[4] = -2
let decided = vector(5)
let highs = vector(5)
let t_int = 0
let drain = 0
let density = 0
let amplitude = 0
let sigma = 0
let j = 0
let k = 0
let r = 0

* latch turn-on and P's level there, as in noise.sp
tran 5p 12n
let edge3 = 2.5 * period
let ocm = (v(outp) + v(outn)) / 2
let pcm = (v(xdut.p) + v(xdut.q)) / 2
let level = 0.98 * supply
meas tran ton when ocm=$&level fall=1 from=$&edge3
let const.t_int = ton - edge3
meas tran dl find pcm at=$&ton
let const.drain = dl
destroy all

* the input pair's density, as in noise.sp
alter vhold dc = $&supply
alter rhp = 1m
alter rhq = 1m
alter rho = 1m
alter rhn = 1m
alter vhp dc = $&const.drain
alter vhq dc = $&const.drain
alter vho dc = $&const.drain
alter vhn dc = $&const.drain
noise v(npq) vnoise lin 1 $&spotfreq $&spotfreq
let const.density = inoise_spectrum^2
let const.amplitude = sqrt(const.density / (2 * nt))
let const.sigma = sqrt(const.density / (2 * const.t_int))
echo "density $&const.density" > noise_random.dat
echo "t_int $&const.t_int" >> noise_random.dat
echo "amplitude $&const.amplitude" >> noise_random.dat
echo "sigma $&const.sigma" >> noise_random.dat
destroy all

* 400 decisions with trnoise alone, then 400 with trrandom alone
save v(outp) v(outn)
alterparam unit = $&const.sigma
let const.r = 0
while const.r < 2
  if const.r = 0
    set kind = trnoise
    alterparam na = $&const.amplitude
    alterparam ra = 0
  else
    set kind = trrandom
    alterparam na = 0
    alterparam ra = $&const.amplitude
  end
  reset
  let stop = (count + 1) * period
  tran 5p $&stop
  linearize v(outp) v(outn)
  let const.decided = vector(5) * 0
  let const.highs = vector(5) * 0
  echo "* decision step input v(outp) v(outn)" > noise_{$kind}_decisions.dat
  let const.k = 0
  while const.k < count
    let at = (const.k + 2) * period - 100p
    let index = floor(at / 5p + 0.5)
    let vp = v(outp)[$&index]
    let vn = v(outn)[$&index]
    let m = const.k - 5 * floor(const.k / 5)
    let x = const.mults[$&m] * const.sigma
    echo "$&const.k $&m $&x $&vp $&vn" >> noise_{$kind}_decisions.dat
    let const.decided[$&m] = const.decided[$&m] + 1
    if vn < vp
      let const.highs[$&m] = const.highs[$&m] + 1
    end
    let const.k = const.k + 1
  end
  echo "* step input decisions high" > noise_{$kind}_counts.dat
  let const.j = 0
  while const.j < 5
    let x = const.mults[$&const.j] * const.sigma
    let n = const.decided[$&const.j]
    let h = const.highs[$&const.j]
    echo "$&const.j $&x $&n $&h" >> noise_{$kind}_counts.dat
    let const.j = const.j + 1
  end
  destroy all
  let const.r = const.r + 1
end
.endc
.end
