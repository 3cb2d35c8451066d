* gated comparator: latch share by charge kicks along the decision, reset share by the switches' own noise

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param edge={tedge/0.8}
.param resetcycles=64
.param sample=25p spot=100meg switchspot=1meg grid=50p
.param gain=40u charge=5e-18
* set by alterparam before each transient
.param extra=0 kickn=0 kickp=0 rp=0 rq=0 ro=0 rn=0
.csparam period={tgate}
.csparam supply={vdd}
.csparam resetcount={resetcycles}
.csparam nt={sample}
.csparam step={grid}
.csparam spotfreq={spot}
.csparam switchfreq={switchspot}
.csparam inputgain={gain}
.csparam kickcharge={charge}
.csparam kickwidth=15p

xdut inp inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}
vinn inn 0 {vref}
cp outp 0 {cload}
cn outn 0 {cload}

* A copy of the core from its sub-cells, with a trnoise source in series with each reset switch. Its
* density is that of the switch's own channel noise referred to a voltage, about 4kT/g of the switch when
* on. The copy has a supply of its own, so that the comparator's supply current carries no noise of the copy.
vcvdd cvdd 0 {vdd}
xctail tailcopy clk 0 tail_switch
xcpair inp inn pcopy qcopy tailcopy 0 diff_pair_n
xclatn outncopy outpcopy pcopy qcopy 0 latch_pair_n
xclatp outncopy outpcopy cvdd cvdd cvdd latch_pair_p
xcreset pswitch clk qswitch outnswitch outpswitch cvdd reset_switches
vsp pswitch pcopy dc 0 trnoise({rp} {sample} 0 0)
vsq qswitch qcopy dc 0 trnoise({rq} {sample} 0 0)
vsn outnswitch outncopy dc 0 trnoise({rn} {sample} 0 0)
vso outpswitch outpcopy dc 0 trnoise({ro} {sample} 0 0)
ccopyp outpcopy 0 {cload}
ccopyn outncopy 0 {cload}

* the clock of benches/noise.sp, which vhold lifts to vdd for the small-signal runs
bclk clkb 0 v = {vdd} * max(0, min(1, min((time - tgate/2)/edge + 0.5,
+ min((time - tgate*floor((time - edge)/tgate) - tgate/2)/edge + 0.5,
+ (tgate - time + tgate*floor((time - edge)/tgate))/edge + 0.5))))
vhold clk clkb dc 0

* zero input but for +extra in the third cycle, with the breakpoints of noise.sp off the trnoise grid
vbase inbase 0 {vref}
vextra inextra inbase dc 0 pulse(0 {extra} {2.25*tgate + 1.7p} 10p 10p {tgate - 10p} 1)
vinput inp inextra dc 0 ac 1

* Charge kicks along the NMOS latch device on OUTN (OUTN to P) in every even cycle from the fifth and along
* the PMOS device on OUTN (VDD to OUTN) in every odd cycle from the sixth. The period of two cycles and one
* grid step moves each kick one grid step later into its evaluation than the last. The kicks are centred
* 1.7 ps after each grid point, which keeps their breakpoints off the trnoise grid.
iksn outn xdut.p dc 0 pulse(0 {kickn} {4.5*tgate - 8.3p} 5p 5p 10p {2*tgate + grid})
iksp vdd outn dc 0 pulse(0 {kickp} {5.5*tgate - 8.3p} 5p 5p 10p {2*tgate + grid})

* the bench-only equalizing switches of noise.sp, on both circuits
vforce force 0 dc 0 pwl(0 0 50p 0 60p 1 250p 1 260p 0 {tgate} 0) r=0 td={tgate + 1.7p}
sfp xdut.p vdd force 0 equalize
sfq xdut.q vdd force 0 equalize
sfo outp vdd force 0 equalize
sfn outn vdd force 0 equalize
scp pcopy cvdd force 0 equalize
scq qcopy cvdd force 0 equalize
sco outpcopy cvdd force 0 equalize
scn outncopy cvdd force 0 equalize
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
hhp nhp 0 vhp 1
hhq nhq 0 vhq 1
hho nho 0 vho 1
hhn nhn 0 vhn 1
hdd ndd 0 vvdd 1

.control
set num_threads=1
* vectors here live in the constant plot, which every later plot can see
let pg = vector(31)
let og = vector(31)
let s_outn = 0
let s_vdd = 0
let s_i = 0
let g = 0
let ap = 0
let aq = 0
let ao = 0
let an = 0
let j = 0

* balanced decisions with the noise off: the common levels on the grid through the third evaluation
tran 5p 12n
let edge3 = 2.5 * period
let ocm = (v(outp) + v(outn)) / 2
let pcm = (v(xdut.p) + v(xdut.q)) / 2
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

* latch density on the grid, as in noise.sp
alter vhold dc = $&supply
alter rhp = 1m
alter rhq = 1m
alter rho = 1m
alter rhn = 1m
echo "* step phase p out s_outn s_vdd" > noise_latch_density.dat
let const.j = 0
while const.j < 31
  let pj = const.pg[$&const.j]
  let oj = const.og[$&const.j]
  alter vhp dc = $&pj
  alter vhq dc = $&pj
  alter vho dc = $&oj
  alter vhn dc = $&oj
  noise v(nhn) vinput lin 1 $&spotfreq $&spotfreq
  let const.s_outn = onoise_spectrum^2
  noise v(ndd) vinput lin 1 $&spotfreq $&spotfreq
  let const.s_vdd = onoise_spectrum^2
  let ph = const.j * step
  echo "$&const.j $&ph $&pj $&oj $&const.s_outn $&const.s_vdd" >> noise_latch_density.dat
  destroy all
  let const.j = const.j + 1
end

* Each reset switch in reset: the noise current into its node's holder and the node's conductance, both at
* 1 MHz, where the input pair is off and the switch carries no current. The series source then takes
* s_i / g^2, and trnoise the amplitude sqrt(s_i / g^2 / (2 nt)).
alter vhold dc = 0
alter vinput acmag = 0
alter vhp dc = $&supply
alter vhq dc = $&supply
alter vho dc = $&supply
alter vhn dc = $&supply
echo "* node s_i g" > noise_switches.dat
foreach node p q o n
  noise v(nh{$node}) vinput lin 1 $&switchfreq $&switchfreq
  let const.s_i = onoise_spectrum^2
  destroy all
  alter vh{$node} acmag = 1
  ac lin 1 $&switchfreq $&switchfreq
  let const.g = -real(i(vh{$node}))
  alter vh{$node} acmag = 0
  destroy all
  let const.a{$node} = sqrt(const.s_i / const.g^2 / (2 * nt))
  echo "$node $&const.s_i $&const.g" >> noise_switches.dat
end
echo "charge $&kickcharge" > noise_shares.dat
echo "gain $&inputgain" >> noise_shares.dat
echo "grid $&step" >> noise_shares.dat

* kicks with the noise off: zero input, +gain in the third cycle, zero input, then 31 kicks on each path
save v(clk) v(outp) v(outn) v(outpcopy) v(outncopy)
let kickamp = kickcharge / kickwidth
alterparam extra = $&inputgain
alterparam kickn = $&kickamp
alterparam kickp = $&kickamp
reset
let stop = 66 * period
tran 5p $&stop
linearize v(clk) v(outp) v(outn) v(outpcopy) v(outncopy)
wrdata noise_kick_wave.dat v(clk) v(outp) v(outn) v(outpcopy) v(outncopy)
destroy all

* the reset switches' noise on the copy alone, at zero input
alterparam extra = 0
alterparam kickn = 0
alterparam kickp = 0
alterparam rp = $&const.ap
alterparam rq = $&const.aq
alterparam ro = $&const.ao
alterparam rn = $&const.an
reset
let stop = (resetcount + 1) * period
tran 5p $&stop
linearize v(clk) v(outpcopy) v(outncopy)
wrdata noise_reset_wave.dat v(clk) v(outpcopy) v(outncopy)
.endc
.end
