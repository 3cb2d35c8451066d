* gated comparator: input-referred noise from trnoise sized against .noise

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param edge={tedge/0.8}
.param decisions=400 latchruns=32 apartstop=20m
.param sample=25p spot=100meg low=1meg grid=50p lead=40p reach=1.85n
.param gain=40u charge=5e-18
* set by alterparam before each transient
.param na=0 latch=0 kp=0 kq=0 ko=0 kn=0
.param en0=0 en1=0 en2=0 en3=0 en4=0 en5=0 en6=0 en7=0 en8=0 en9=0 en10=0 en11=0 en12=0 en13=0 en14=0 en15=0
+ en16=0 en17=0 en18=0 en19=0 en20=0 en21=0 en22=0 en23=0 en24=0 en25=0 en26=0 en27=0 en28=0 en29=0 en30=0
.param ep0=0 ep1=0 ep2=0 ep3=0 ep4=0 ep5=0 ep6=0 ep7=0 ep8=0 ep9=0 ep10=0 ep11=0 ep12=0 ep13=0 ep14=0 ep15=0
+ ep16=0 ep17=0 ep18=0 ep19=0 ep20=0 ep21=0 ep22=0 ep23=0 ep24=0 ep25=0 ep26=0 ep27=0 ep28=0 ep29=0 ep30=0
.csparam period={tgate}
.csparam stoplevel={apartstop}
.csparam supply={vdd}
.csparam trip={vref}
.csparam count={decisions}
.csparam latchcount={latchruns}
.csparam nt={sample}
.csparam step={grid}
.csparam clockedge={lead}
.csparam readlimit={reach}
.csparam spotfreq={spot}
.csparam lowfreq={low}
.csparam inputgain={gain}
.csparam kickcharge={charge}
.csparam kickwidth=15p

xdut inp inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}
vinn inn 0 {vref}
cp outp 0 {cload}
cn outn 0 {cload}
bapart apart 0 v = v(outp) - v(outn)

* Every transient is one decision. It starts from the operating point in reset, with CLK low, and the clock
* rises with the corner's edge, its middle at lead. vhold lifts the clock to vdd for the small-signal runs.
bclk clkb 0 v = {vdd} * max(0, min(1, (time - lead)/edge + 0.5))
vhold clk clkb dc 0

vbase inbase 0 {vref}
vnoise inp inbase dc 0 ac 1 trnoise({na} {sample} 0 0)

* thermal noise of the latch devices, its density following the balanced decision
bphase phase 0 v = time - lead
benvn envn 0 v = pwl(v(phase), 0,{en0}, 50p,{en1}, 100p,{en2}, 150p,{en3}, 200p,{en4}, 250p,{en5},
+ 300p,{en6}, 350p,{en7}, 400p,{en8}, 450p,{en9}, 500p,{en10}, 550p,{en11}, 600p,{en12}, 650p,{en13},
+ 700p,{en14}, 750p,{en15}, 800p,{en16}, 850p,{en17}, 900p,{en18}, 950p,{en19}, 1000p,{en20}, 1050p,{en21},
+ 1100p,{en22}, 1150p,{en23}, 1200p,{en24}, 1250p,{en25}, 1300p,{en26}, 1350p,{en27}, 1400p,{en28},
+ 1450p,{en29}, 1500p,{en30})
benvp envp 0 v = pwl(v(phase), 0,{ep0}, 50p,{ep1}, 100p,{ep2}, 150p,{ep3}, 200p,{ep4}, 250p,{ep5},
+ 300p,{ep6}, 350p,{ep7}, 400p,{ep8}, 450p,{ep9}, 500p,{ep10}, 550p,{ep11}, 600p,{ep12}, 650p,{ep13},
+ 700p,{ep14}, 750p,{ep15}, 800p,{ep16}, 850p,{ep17}, 900p,{ep18}, 950p,{ep19}, 1000p,{ep20}, 1050p,{ep21},
+ 1100p,{ep22}, 1150p,{ep23}, 1200p,{ep24}, 1250p,{ep25}, 1300p,{ep26}, 1350p,{ep27}, 1400p,{ep28},
+ 1450p,{ep29}, 1500p,{ep30})
vgna gna 0 dc 0 trnoise({latch} {sample} 0 0)
vgnb gnb 0 dc 0 trnoise({latch} {sample} 0 0)
vgpa gpa 0 dc 0 trnoise({latch} {sample} 0 0)
vgpb gpb 0 dc 0 trnoise({latch} {sample} 0 0)
bna outn xdut.p i = v(gna)*v(envn)
bnb outp xdut.q i = v(gnb)*v(envn)
bpa vdd outn i = v(gpa)*v(envp)
bpb vdd outp i = v(gpb)*v(envp)

* A charge kick into one node just after the reset switches open. The pulse's corners lie off the 25 ps grid
* of the trnoise samples, because breakpoints on that grid stopped runs with "timestep too small".
ikp 0 xdut.p dc 0 pulse(0 {kp} {lead + edge/2 + 6.7p} 5p 5p 10p 1)
ikq 0 xdut.q dc 0 pulse(0 {kq} {lead + edge/2 + 6.7p} 5p 5p 10p 1)
iko 0 outp dc 0 pulse(0 {ko} {lead + edge/2 + 6.7p} 5p 5p 10p 1)
ikn 0 outn dc 0 pulse(0 {kn} {lead + edge/2 + 6.7p} 5p 5p 10p 1)

* holders for the small-signal runs, open (1e15 ohm) in every transient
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
hon non 0 vhn 1
hdd ndd 0 vvdd 1

.control
set num_threads=1
* vectors here live in the constant plot, which every later plot can see
let pg = vector(31)
let og = vector(31)
let mults = vector(5)
let mults[1] = 1
let mults[2] = -1
let mults[3] = 2
let mults[4] = -2
let decided = vector(5) * 0
let highs = vector(5) * 0
let t_on = 0
let t_int = 0
let drain = 0
let density = 0
let low = 0
let gm = 0
let amplitude = 0
let sigma = 0
let s_outn = 0
let s_vdd = 0
let s_n = 0
let s_p = 0
let j = 0
let k = 0
* A decision runs until 100 ps before the clock would fall, and a run that is read on the 5 ps grid runs until
* 1.85 ns after the edge, because on the extracted comparator at ss the input's gain reaches 100 only after
* 1.5 ns. Both end 3.3 ps off the 25 ps grid of the trnoise samples, because an end on the grid stopped runs
* with "timestep too small".
let tend = clockedge + period / 2 - 103.3p
let stopbelow = -stoplevel
let tread = clockedge + readlimit - 3.3p

* balanced decision with the noise off: latch turn-on and the common levels after the edge
tran 5p $&tend 0 25p
let ocm = (v(outp) + v(outn)) / 2
let pcm = (v(xdut.p) + v(xdut.q)) / 2
let level = 0.98 * supply
meas tran ton when ocm=$&level fall=1 from=$&clockedge
let const.t_on = ton
let const.t_int = ton - clockedge
meas tran dl find pcm at=$&const.t_on
let const.drain = dl
let const.j = 0
while const.j < 31
  let at = clockedge + const.j * step
  meas tran pj find pcm at=$&at
  meas tran oj find ocm at=$&at
  let const.pg[$&const.j] = pj
  let const.og[$&const.j] = oj
  let const.j = const.j + 1
end
destroy all

* the input pair in evaluation: P, Q and the outputs held at P's level at turn-on, which keeps the latch off
alter vhold dc = $&supply
alter rhp = 1m
alter rhq = 1m
alter rho = 1m
alter rhn = 1m
alter vhp dc = $&const.drain
alter vhq dc = $&const.drain
alter vho dc = $&const.drain
alter vhn dc = $&const.drain
noise v(npq) vnoise lin 1 $&lowfreq $&lowfreq
let const.low = inoise_spectrum^2
noise v(npq) vnoise lin 1 $&spotfreq $&spotfreq
let const.density = inoise_spectrum^2
let const.gm = onoise_spectrum / inoise_spectrum
let const.amplitude = sqrt(const.density / (2 * nt))
let const.sigma = sqrt(const.density / (2 * const.t_int))
echo "frequency $&spotfreq" > noise_density.dat
echo "density $&const.density" >> noise_density.dat
echo "low_frequency $&lowfreq" >> noise_density.dat
echo "low_density $&const.low" >> noise_density.dat
echo "gm $&const.gm" >> noise_density.dat
echo "drain $&const.drain" >> noise_density.dat
echo "t_int $&const.t_int" >> noise_density.dat
echo "amplitude $&const.amplitude" >> noise_density.dat
echo "sigma $&const.sigma" >> noise_density.dat
echo "gain $&inputgain" >> noise_density.dat
echo "charge $&kickcharge" >> noise_density.dat
echo "edge $&clockedge" >> noise_density.dat
echo "end $&tread" >> noise_density.dat
destroy all

* latch density at each grid point of the balanced decision: the OUTN holder takes the noise of both latch
* devices on OUTN, and VDD that of the two PMOS devices, which are alike
echo "* step phase p out s_outn s_vdd" > noise_latch_density.dat
let const.j = 0
while const.j < 31
  let pj = const.pg[$&const.j]
  let oj = const.og[$&const.j]
  alter vhp dc = $&pj
  alter vhq dc = $&pj
  alter vho dc = $&oj
  alter vhn dc = $&oj
  noise v(non) vnoise lin 1 $&spotfreq $&spotfreq
  let const.s_outn = onoise_spectrum^2
  noise v(ndd) vnoise lin 1 $&spotfreq $&spotfreq
  let const.s_vdd = onoise_spectrum^2
  let const.s_p = const.s_vdd / 2
  let const.s_n = const.s_outn - const.s_p
  if const.s_n < 0
    let const.s_n = 0
  end
  let an = sqrt(const.s_n / (2 * nt))
  let ap = sqrt(const.s_p / (2 * nt))
  alterparam en$&const.j = $&an
  alterparam ep$&const.j = $&ap
  let ph = const.j * step
  echo "$&const.j $&ph $&pj $&oj $&const.s_outn $&const.s_vdd" >> noise_latch_density.dat
  destroy all
  let const.j = const.j + 1
end

* capacitance matrix in reset: 1 V at 1 GHz on one holder at a time, and the charge per volt on each
alter vhold dc = 0
alter vhp dc = $&supply
alter vhq dc = $&supply
alter vho dc = $&supply
alter vhn dc = $&supply
alter vnoise acmag = 0
echo "* driven c_p c_q c_outp c_outn" > noise_caps.dat
foreach node vhp vhq vho vhn
  alter $node acmag = 1
  ac lin 1 1g 1g
  let w = 2 * pi * frequency
  let c_p = -imag(i(vhp)) / w
  let c_q = -imag(i(vhq)) / w
  let c_outp = -imag(i(vho)) / w
  let c_outn = -imag(i(vhn)) / w
  echo "$node $&c_p $&c_q $&c_outp $&c_outn" >> noise_caps.dat
  alter $node acmag = 0
  destroy all
end

* referral with the noise off: the split v(outp) - v(outn) on a 5 ps grid in a decision at zero input, one
* at +gain, and one with a kick into each of P, Q, OUTP and OUTN
let kickamp = kickcharge / kickwidth
let gainlevel = trip + inputgain
save v(outp) v(outn) v(apart)
reset
echo "* run split at each 5 ps from 0" > noise_referral.dat
tran 5p $&tread 0 25p
linearize v(outp) v(outn)
let split = v(outp) - v(outn)
echo zero $&split >> noise_referral.dat
destroy all
alter vbase dc = $&gainlevel
tran 5p $&tread 0 25p
linearize v(outp) v(outn)
let split = v(outp) - v(outn)
echo gain $&split >> noise_referral.dat
destroy all
alter vbase dc = $&trip
foreach node kp kq ko kn
  alterparam $node = $&kickamp
  reset
  tran 5p $&tread 0 25p
  linearize v(outp) v(outn)
  let split = v(outp) - v(outn)
  echo $node $&split >> noise_referral.dat
  destroy all
  alterparam $node = 0
end

* latch noise alone, at zero input
alterparam latch = 1
reset
echo "* run split at each 5 ps from 0" > noise_latch_splits.dat
let const.k = 0
while const.k < latchcount
  tran 5p $&tread 0 25p
  linearize v(outp) v(outn)
  let split = v(outp) - v(outn)
  echo $&const.k $&split >> noise_latch_splits.dat
  destroy all
  let const.k = const.k + 1
end

* The pair's noise on INP, in decisions at 0, +1, -1, +2 and -2 times sigma in turn. A decision ends when the
* outputs are apartstop (20 mV) apart, or else at the end of the run. It is high when OUTN lies below OUTP at
* the end. In decisions that ran on until one output fell below 0.2 V (benches/checks/noise_stop.sp, six
* corners on the schematic and on the extracted netlist), no split went more than 7.7 mV the other way of its
* final sign.
alterparam latch = 0
alterparam na = $&const.amplitude
reset
echo "* decision step input v(outp) v(outn)" > noise_decisions.dat
let const.k = 0
while const.k < count
  let m = const.k - 5 * floor(const.k / 5)
  let x = const.mults[$&m] * const.sigma
  let level = trip + x
  alter vbase dc = $&level
  stop when v(apart) > $&stoplevel
  stop when v(apart) < $&stopbelow
  tran 25p $&tend
  * A condition met at the last time point of the run before leaves a pause pending, which stops this run at
  * its operating point; the run is then taken again.
  if length(time) < 3
    destroy all
    tran 25p $&tend
  end
  delete all
  let last = length(time) - 1
  let vp = v(outp)[$&last]
  let vn = v(outn)[$&last]
  echo "$&const.k $&m $&x $&vp $&vn" >> noise_decisions.dat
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
  let x = const.mults[$&const.j] * const.sigma
  let n = const.decided[$&const.j]
  let h = const.highs[$&const.j]
  echo "$&const.j $&x $&n $&h" >> noise_counts.dat
  let const.j = const.j + 1
end
.endc
.end
