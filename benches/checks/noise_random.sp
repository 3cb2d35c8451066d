* gated comparator: trnoise against trrandom of the same density, 400 decisions each

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param edge={tedge/0.8}
.param decisions=400 apartstop=20m
.param sample=25p spot=100meg lead=40p
* set by alterparam before each transient
.param na=0 ra=0
.csparam period={tgate}
.csparam stoplevel={apartstop}
.csparam supply={vdd}
.csparam trip={vref}
.csparam count={decisions}
.csparam nt={sample}
.csparam spotfreq={spot}
.csparam clockedge={lead}

xdut inp inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}
vinn inn 0 {vref}
cp outp 0 {cload}
cn outn 0 {cload}
bapart apart 0 v = v(outp) - v(outn)

* the single clock edge of benches/noise.sp, which vhold lifts to vdd for the small-signal run
bclk clkb 0 v = {vdd} * max(0, min(1, (time - lead)/edge + 0.5))
vhold clk clkb dc 0

* trnoise and trrandom in series with INP. trrandom holds a Gaussian value of sigma ra for each sample time,
* and trnoise joins its samples by straight lines, so the two have the same density below the sample rate when
* ra equals na. trrandom draws 8.7 ps off the trnoise grid and its steps pass through 2.5 ps of RC, which leaves
* its density unchanged below 10 GHz, because an abrupt trrandom step stopped a run at ff 85 C with "timestep
* too small".
vbase inbase 0 {vref}
vrandom drawn 0 dc 0 trrandom(2 {sample} 8.7p {ra} 0)
rrandom drawn smooth 1k noisy=0
crandom smooth 0 2.5f
erandom inrandom inbase smooth 0 1
vnoise inp inrandom dc 0 ac 1 trnoise({na} {sample} 0 0)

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
let tend = clockedge + period / 2 - 103.3p
let stopbelow = -stoplevel

* latch turn-on and P's level there, as in noise.sp
tran 5p $&tend 0 25p
let ocm = (v(outp) + v(outn)) / 2
let pcm = (v(xdut.p) + v(xdut.q)) / 2
let level = 0.98 * supply
meas tran ton when ocm=$&level fall=1 from=$&clockedge
let const.t_int = ton - clockedge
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
alter vhold dc = 0
alter rhp = 1e15
alter rhq = 1e15
alter rho = 1e15
alter rhn = 1e15

* 400 single decisions with trnoise alone, then 400 with trrandom alone, as in noise.sp
save v(outp) v(outn) v(apart)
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
  let const.decided = vector(5) * 0
  let const.highs = vector(5) * 0
  echo "* decision step input v(outp) v(outn)" > noise_{$kind}_decisions.dat
  let const.k = 0
  while const.k < count
    let m = const.k - 5 * floor(const.k / 5)
    let x = const.mults[$&m] * const.sigma
    let level = trip + x
    alter vbase dc = $&level
    stop when v(apart) > $&stoplevel
    stop when v(apart) < $&stopbelow
    tran 25p $&tend
    if length(time) < 3
      destroy all
      tran 25p $&tend
    end
    delete all
    let last = length(time) - 1
    let vp = v(outp)[$&last]
    let vn = v(outn)[$&last]
    echo "$&const.k $&m $&x $&vp $&vn" >> noise_{$kind}_decisions.dat
    let const.decided[$&m] = const.decided[$&m] + 1
    if vn < vp
      let const.highs[$&m] = const.highs[$&m] + 1
    end
    destroy all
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
  let const.r = const.r + 1
end
.endc
.end
