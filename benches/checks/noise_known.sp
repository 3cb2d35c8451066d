* gated comparator: probit fit of a known Gaussian input, 4 mV drawn anew for each decision

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param edge={tedge/0.8}
.param decisions=400 known=4m lead=40p
.csparam period={tgate}
.csparam count={decisions}
.csparam spread={known}
.csparam reference={vref}
.csparam clockedge={lead}

xdut inp inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}
vinn inn 0 {vref}
cp outp 0 {cload}
cn outn 0 {cload}

* the single clock edge of benches/noise.sp
bclk clk 0 v = {vdd} * max(0, min(1, (time - lead)/edge + 0.5))
vbase inp 0 {vref}

* Single decisions as in noise.sp, at 0, +1, -1, +2 and -2 times the known sigma in turn. Each adds a
* Gaussian value of that sigma, drawn by sgauss from the run's seed and held for the whole decision. A decision
* ends when one output falls below 0.2 V, not when the outputs are 20 mV apart as in noise.sp: the split first
* swings about 3 mV the wrong way for each millivolt of input, which inputs of up to 20 mV take past any such
* level.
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
let tend = clockedge + period / 2 - 103.3p
echo "sigma $&spread" > noise_known.dat

save v(outp) v(outn)
echo "* decision step input v(outp) v(outn)" > noise_decisions.dat
echo "* decision drawn" > noise_known_draws.dat
let const.k = 0
while const.k < count
  let m = const.k - 5 * floor(const.k / 5)
  let x = const.mults[$&m] * spread
  let drawn = sgauss(0) * spread
  let level = reference + x + drawn
  alter vbase dc = $&level
  stop when v(outp) < 0.2
  stop when v(outn) < 0.2
  tran 25p $&tend
  if length(time) < 3
    destroy all
    tran 25p $&tend
  end
  delete all
  let last = length(time) - 1
  let vp = v(outp)[$&last]
  let vn = v(outn)[$&last]
  echo "$&const.k $&m $&x $&vp $&vn" >> noise_decisions.dat
  echo "$&const.k $&drawn" >> noise_known_draws.dat
  let const.decided[$&m] = const.decided[$&m] + 1
  if vn < vp
    let const.highs[$&m] = const.highs[$&m] + 1
  end
  destroy all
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
