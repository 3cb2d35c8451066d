* gated comparator: input-referred noise from trnoise sized against .noise

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param edge={tedge/0.8}
.param decisions=400 latchcycles=32
.param sample=25p spot=100meg low=1meg grid=50p
.param gain=40u charge=5e-18
* set by alterparam before each transient
.param na=0 unit=0 latch=0 extra=0 kick=0
.param en0=0 en1=0 en2=0 en3=0 en4=0 en5=0 en6=0 en7=0 en8=0 en9=0 en10=0 en11=0 en12=0 en13=0 en14=0 en15=0
+ en16=0 en17=0 en18=0 en19=0 en20=0 en21=0 en22=0 en23=0 en24=0 en25=0 en26=0 en27=0 en28=0 en29=0 en30=0
.param ep0=0 ep1=0 ep2=0 ep3=0 ep4=0 ep5=0 ep6=0 ep7=0 ep8=0 ep9=0 ep10=0 ep11=0 ep12=0 ep13=0 ep14=0 ep15=0
+ ep16=0 ep17=0 ep18=0 ep19=0 ep20=0 ep21=0 ep22=0 ep23=0 ep24=0 ep25=0 ep26=0 ep27=0 ep28=0 ep29=0 ep30=0
.csparam period={tgate}
.csparam supply={vdd}
.csparam count={decisions}
.csparam latchcount={latchcycles}
.csparam nt={sample}
.csparam step={grid}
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

* The clock has the edges of offset.sp's pulse source, written as a function of time because the pulse
* source stopped long runs at its eighth falling edge. vhold lifts it to vdd for the small-signal runs.
bclk clkb 0 v = {vdd} * max(0, min(1, min((time - tgate/2)/edge + 0.5,
+ min((time - tgate*floor((time - edge)/tgate) - tgate/2)/edge + 0.5,
+ (tgate - time + tgate*floor((time - edge)/tgate))/edge + 0.5))))
vhold clk clkb dc 0

* Input steps change a quarter period into each cycle, in the middle of reset. vstep repeats 0, +1, -1, +2
* and -2 times unit from the second cycle on, and vextra adds extra in the third cycle alone. The breakpoints
* of every source but trnoise lie off the 25 ps grid of the trnoise samples and off the time points that follow
* each sample at 0.5, 1.5, 3.5, 7.5, 12.5, 17.5 and 22.5 ps, which is why vstep, vextra and vforce start 1.7 ps
* late. Breakpoints at 0 ps and at 12.5 ps stopped runs at ff and ss with "timestep too small".
vbase inbase 0 {vref}
vextra inextra inbase dc 0 pulse(0 {extra} {2.25*tgate + 1.7p} 10p 10p {tgate - 10p} 1)
vstep instep inextra dc 0 pwl(0 0 {tgate - 10p} 0 {tgate} {unit} {2*tgate - 10p} {unit} {2*tgate} {-unit}
+ {3*tgate - 10p} {-unit} {3*tgate} {2*unit} {4*tgate - 10p} {2*unit} {4*tgate} {-2*unit} {5*tgate - 10p} {-2*unit}
+ {5*tgate} 0) r=0 td={1.25*tgate + 1.7p}
vnoise inp instep dc 0 ac 1 trnoise({na} {sample} 0 0)

* thermal noise of the latch devices, its density following the balanced decision
bphase phase 0 v = time - tgate*floor(time/tgate) - tgate/2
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

* charge kicks just after the reset switches open, one node a cycle from the fourth
ikp 0 xdut.p dc 0 pulse(0 {kick} {3.5*tgate + edge/2 + 6.7p} 5p 5p 10p 1)
ikq 0 xdut.q dc 0 pulse(0 {kick} {4.5*tgate + edge/2 + 6.7p} 5p 5p 10p 1)
iko 0 outp dc 0 pulse(0 {kick} {5.5*tgate + edge/2 + 6.7p} 5p 5p 10p 1)
ikn 0 outn dc 0 pulse(0 {kick} {6.5*tgate + edge/2 + 6.7p} 5p 5p 10p 1)

* Bench-only switches pull P, Q, OUTP and OUTN to vdd through 100 ohm early in every reset, so that every
* decision starts from the same state. At ss the reset switches alone leave the losing output below the other
* at the next rising edge, and that memory of the last decision would be counted as noise.
vforce force 0 dc 0 pwl(0 0 50p 0 60p 1 250p 1 260p 0 {tgate} 0) r=0 td={tgate + 1.7p}
sfp xdut.p vdd force 0 equalize
sfq xdut.q vdd force 0 equalize
sfo outp vdd force 0 equalize
sfn outn vdd force 0 equalize
.model equalize sw vt=0.5 vh=0 ron=100 roff=1e15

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

* balanced decisions with the noise off: latch turn-on and the common levels through the third evaluation
tran 5p 12n
let edge3 = 2.5 * period
let ocm = (v(outp) + v(outn)) / 2
let pcm = (v(xdut.p) + v(xdut.q)) / 2
let level = 0.98 * supply
meas tran ton when ocm=$&level fall=1 from=$&edge3
let const.t_on = ton
let const.t_int = ton - edge3
meas tran dl find pcm at=$&const.t_on
let const.drain = dl
let const.j = 0
while const.j < 31
  let at = edge3 + const.j * step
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

* referral with the noise off: cycles at zero input, the third at +gain, then a kick into P, Q, OUTP and
* OUTN, one a cycle, and a last cycle at zero input
let kickamp = kickcharge / kickwidth
save v(clk) v(outp) v(outn)
alterparam extra = $&inputgain
alterparam kick = $&kickamp
reset
let stop = 8 * period
tran 5p $&stop
linearize v(clk) v(outp) v(outn)
wrdata noise_gain_wave.dat v(clk) v(outp) v(outn)
destroy all

* latch noise alone, at zero input
alterparam extra = 0
alterparam kick = 0
alterparam latch = 1
reset
let stop = (latchcount + 1) * period
tran 5p $&stop
linearize v(clk) v(outp) v(outn)
wrdata noise_latch_wave.dat v(clk) v(outp) v(outn)
destroy all

* the pair's noise on INP: a warm-up cycle, then decisions at 0, +1, -1, +2 and -2 times sigma in turn
alterparam latch = 0
alterparam na = $&const.amplitude
alterparam unit = $&const.sigma
reset
let stop = (count + 1) * period
tran 5p $&stop
linearize v(outp) v(outn)
echo "* decision step input v(outp) v(outn)" > noise_decisions.dat
let const.k = 0
while const.k < count
  let at = (const.k + 2) * period - 100p
  let index = floor(at / 5p + 0.5)
  let vp = v(outp)[$&index]
  let vn = v(outn)[$&index]
  let m = const.k - 5 * floor(const.k / 5)
  let x = const.mults[$&m] * const.sigma
  echo "$&const.k $&m $&x $&vp $&vn" >> noise_decisions.dat
  let const.decided[$&m] = const.decided[$&m] + 1
  if vn < vp
    let const.highs[$&m] = const.highs[$&m] + 1
  end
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
