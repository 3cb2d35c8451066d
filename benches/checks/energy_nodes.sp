* gated comparator: capacitance and swing of each switching node, for the energy per decision

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param ramp={tedge/0.8}
.csparam reset_end={2.5*tgate - ramp} supply={vdd}

* the decision run
xdut inp inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tgate/2 - ramp/2} {ramp} {ramp} {tgate/2 - ramp} {tgate})
vinn inn 0 {vref}
vbase base 0 {vref}
valt inp base pulse({overdrive} {-overdrive} {tgate} 10p 10p {tgate - 10p} {2*tgate})
cp outp 0 {cload}
cn outn 0 {cload}

* the held copy, in reset until the control section moves its sources
xcap hinp hinn hclk houtp houtn hvdd 0 gated_comparator
vhvdd hvdd 0 {vdd}
vhinp hinp 0 {vref}
vhinn hinn 0 {vref}
vhclk hclk 0 0 ac 0
vhoutp houtp 0 {vdd} ac 0
vhoutn houtn 0 {vdd} ac 0
vhp xcap.p 0 {vdd} ac 0
vhq xcap.q 0 {vdd} ac 0
vhtail xcap.tail 0 0 ac 0
chp houtp 0 {cload}
chn houtn 0 {cload}

.control
set num_threads=1

* 5 ps step, because a 1 ps step stalled at the falling clock edge
tran 5p 16n
let idd = -i(vvdd)
let iclk = -i(vclk)
wrdata energy_nodes_wave.dat v(clk) v(xdut.p) v(xdut.q) v(outp) v(outn) v(xdut.tail) idd iclk
meas tran tail_reset_v find v(xdut.tail) at=$&const.reset_end

* each row is one driven node and the charge per volt that every held node takes, in F
foreach state 0 1 2
  if $state = 0
    set name = reset
    alter vhtail dc=$&tail_reset_v
  end
  if $state = 1
    set name = decided_n
    alter vhclk dc=$&const.supply
    alter vhp dc=0
    alter vhq dc=0
    alter vhtail dc=0
    alter vhoutn dc=0
  end
  if $state = 2
    set name = decided_p
    alter vhoutn dc=$&const.supply
    alter vhoutp dc=0
  end
  foreach node p q outp outn tail clk
    alter vh$node acmag=1
    ac lin 1 1meg 1meg
    let w = 2*pi*frequency
    let c_p = -imag(i(vhp))/w
    let c_q = -imag(i(vhq))/w
    let c_outp = -imag(i(vhoutp))/w
    let c_outn = -imag(i(vhoutn))/w
    let c_tail = -imag(i(vhtail))/w
    let c_clk = -imag(i(vhclk))/w
    echo "$name $node $&c_p $&c_q $&c_outp $&c_outn $&c_tail $&c_clk" >> energy_nodes_caps.dat
    alter vh$node acmag=0
  end
end
.endc
.end
