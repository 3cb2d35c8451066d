* gated comparator: charge that the input pair couples onto the SPAD quench node in one decision

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param ramp={tedge/0.8} tarm={tgate/4} cj=50f
* held = 1 holds the quench node at vref through 1 kOhm until tarm and keeps the precharge PMOS off
.param held=0
.csparam stop={tgate + 1.1n} before={tgate/2 - ramp} after={tgate - ramp} junction={cj} supply={vdd}

.include $ROOT/benches/spad.sp

* the stimulus of kickback.sp
xdut inp inn clk outp outn vdd 0 gated_comparator
xpixel inp trig arm_b quench vdd 0 spad_pixel cj={cj}
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tgate/2 - ramp/2} {ramp} {ramp} {tgate/2 - ramp} {tgate})
vinn inn 0 {vref}
varm arm_b 0 pwl(0 {held*vdd} {tarm} {held*vdd} {tarm + ramp} {vdd})
vquench quench 0 0
vtrig trig 0 0
bhold inp 0 i = {held} * (time < {tarm}) * (v(inp) - {vref}) / 1k
cp outp 0 {cload}
cn outn 0 {cload}

* the held copy, with INP, P and TAIL on sources and the precharge PMOS off
xcap hinp hinn hclk houtp houtn hvdd 0 gated_comparator
xhpixel hinp htrig harm hquench hvdd 0 spad_pixel cj={cj}
vhvdd hvdd 0 {vdd}
vhinn hinn 0 {vref}
vhclk hclk 0 0
vharm harm 0 {vdd}
vhquench hquench 0 0
vhtrig htrig 0 0
vhinp hinp 0 {vdd} ac 0
vhp xcap.p 0 {vdd} ac 0
vhtail xcap.tail 0 0 ac 0
chp houtp 0 {cload}
chn houtn 0 {cload}

.control
set num_threads=1

* levels and capacitances of the held copy live in the constant plot, which every later plot can see
let instant = 0
let clock = 0
let inp_level = 0
let p_level = 0
let tail_level = 0
let c_inp = 0
let c_p = 0
let c_tail = 0

foreach held 0 1
  set case = armed
  if $held = 1
    set case = held
    alterparam held = 1
    reset
  end

  * Device quantities are reachable on the schematic only (signoff sim --schematic), because layout devices are
  * renumbered. A save made before reset records them as constants, so each run makes its own.
  delete all
  save v(clk) v(inp) v(outp) v(outn) v(xdut.p) v(xdut.tail) i(vhinp)
  + @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgd]
  + @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgs] @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgdo]
  + @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgbo]
  + @m.xpixel.xprecharge.msky130_fd_pr__pfet_01v8_lvt[cdd] @m.xpixel.xprecharge.msky130_fd_pr__pfet_01v8_lvt[capbd]
  + @m.xpixel.xprecharge.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xpixel.xquench.msky130_fd_pr__nfet_01v8_lvt[cdd]
  + @m.xpixel.xquench.msky130_fd_pr__nfet_01v8_lvt[capbd] @m.xpixel.xquench.msky130_fd_pr__nfet_01v8_lvt[cgdo]

  * one decision, with a 5 ps step because a 1 ps step stalled at the falling clock edge
  tran 5p $&stop
  set decision = $curplot
  wrdata kickback_charge_{$case}.dat v(clk) v(inp) v(outp) v(outn) v(xdut.p) v(xdut.tail)
  + @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgd]
  + @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgs] @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgdo]
  + @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgbo]
  + @m.xpixel.xprecharge.msky130_fd_pr__pfet_01v8_lvt[cdd] @m.xpixel.xprecharge.msky130_fd_pr__pfet_01v8_lvt[capbd]
  + @m.xpixel.xprecharge.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xpixel.xquench.msky130_fd_pr__nfet_01v8_lvt[cdd]
  + @m.xpixel.xquench.msky130_fd_pr__nfet_01v8_lvt[capbd] @m.xpixel.xquench.msky130_fd_pr__nfet_01v8_lvt[cgdo]

  * the held copy just before the clock edge and at the end of the evaluation, with the clock low and high
  foreach evaluated 0 1
    set state = reset
    if $evaluated = 1
      set state = evaluated
    end
    setplot $decision
    * the last time point at or before the instant, because meas would print its result as a figure
    let const.instant = const.before + $evaluated * (const.after - const.before)
    let point = floor(length(time) * mean(time le const.instant) - 0.5)
    let const.inp_level = v(inp)[point]
    let const.p_level = v(xdut.p)[point]
    let const.tail_level = v(xdut.tail)[point]
    let const.clock = $evaluated * const.supply
    alter vhclk dc=$&const.clock
    alter vhinp dc=$&const.inp_level
    alter vhp dc=$&const.p_level
    alter vhtail dc=$&const.tail_level

    * 1 V at 1 GHz on one held node at a time, and the charge per volt that INP takes
    foreach node inp p tail
      alter vh$node acmag=1
      ac lin 1 1g 1g
      let const.c_$node = -imag(i(vhinp)) / (2 * pi * frequency)
      alter vh$node acmag=0
    end

    let cgg = @m.xcap.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgg]
    let cgd = @m.xcap.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgd]
    let cgs = @m.xcap.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgs]
    let cgdo = @m.xcap.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgdo]
    let cgso = @m.xcap.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgso]
    let cgbo = @m.xcap.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[cgbo]
    let p_cdd = @m.xhpixel.xprecharge.msky130_fd_pr__pfet_01v8_lvt[cdd]
    let p_capbd = @m.xhpixel.xprecharge.msky130_fd_pr__pfet_01v8_lvt[capbd]
    let p_cgdo = @m.xhpixel.xprecharge.msky130_fd_pr__pfet_01v8_lvt[cgdo]
    let n_cdd = @m.xhpixel.xquench.msky130_fd_pr__nfet_01v8_lvt[cdd]
    let n_capbd = @m.xhpixel.xquench.msky130_fd_pr__nfet_01v8_lvt[capbd]
    let n_cgdo = @m.xhpixel.xquench.msky130_fd_pr__nfet_01v8_lvt[cgdo]
    echo "$case $state $&const.inp_level $&const.p_level $&const.tail_level $&const.junction $&const.c_inp $&const.c_p $&const.c_tail $&cgg $&cgd $&cgs $&cgdo $&cgso $&cgbo $&p_cdd $&p_capbd $&p_cgdo $&n_cdd $&n_capbd $&n_cgdo" >> kickback_charge_caps.dat
  end
end
.endc
.end
