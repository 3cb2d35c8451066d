* gated comparator: node capacitances and latch quantities for a hand estimate of the decision delay

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param ramp={tedge/0.8}

* the stimulus of decision.sp
xdut inp inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tgate/2 - ramp/2} {ramp} {ramp} {tgate/2 - ramp} {tgate})
vinn inn 0 {vref}
vbase base 0 {vref}
valt inp base pulse({overdrive} {-overdrive} {tgate} 10p 10p {tgate - 10p} {2*tgate})
cp outp 0 {cload}
cn outn 0 {cload}

* capacitance probes, idle in the transient
iprobep 0 xdut.p dc 0 ac 0
iprobeq 0 xdut.q dc 0 ac 0
iprobeoutp 0 outp dc 0 ac 0
iprobeoutn 0 outn dc 0 ac 0

.control
set num_threads=1
* Device quantities are reachable on the schematic only (signoff sim --schematic), because layout devices are renumbered.
save v(clk) v(outp) v(outn) v(xdut.p) v(xdut.q)
+ @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xpair.xmb.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xlatn.xma.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xlatn.xmb.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xdut.xlatn.xma.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xlatn.xmb.msky130_fd_pr__nfet_01v8_lvt[gm]
+ @m.xdut.xlatp.xma.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xlatp.xmb.msky130_fd_pr__pfet_01v8_lvt[gm]

* node capacitances in reset
* The operating point takes the clock's initial value, so every node sits at its reset level. One node at a
* time takes 1 A at 1 GHz, and its capacitance is Im(1/V) / omega.
alter iprobep acmag=1
ac lin 1 1g 1g
let node_cap = imag(1 / v(xdut.p)) / (2 * pi * frequency)
echo "p $&node_cap" > delay_estimate_caps.dat
alter iprobep acmag=0

alter iprobeq acmag=1
ac lin 1 1g 1g
let node_cap = imag(1 / v(xdut.q)) / (2 * pi * frequency)
echo "q $&node_cap" >> delay_estimate_caps.dat
alter iprobeq acmag=0

alter iprobeoutp acmag=1
ac lin 1 1g 1g
let node_cap = imag(1 / v(outp)) / (2 * pi * frequency)
echo "outp $&node_cap" >> delay_estimate_caps.dat
alter iprobeoutp acmag=0

alter iprobeoutn acmag=1
ac lin 1 1g 1g
let node_cap = imag(1 / v(outn)) / (2 * pi * frequency)
echo "outn $&node_cap" >> delay_estimate_caps.dat
alter iprobeoutn acmag=0

* four decisions as in decision.sp
* A 1 ps step stalled at the falling clock edge, which 5 ps does not.
tran 5p 16n
wrdata delay_estimate_wave.dat v(clk) v(outp) v(outn) v(xdut.p) v(xdut.q)
+ @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xpair.xmb.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xlatn.xma.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xlatn.xmb.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xdut.xlatn.xma.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xlatn.xmb.msky130_fd_pr__nfet_01v8_lvt[gm]
+ @m.xdut.xlatp.xma.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xlatp.xmb.msky130_fd_pr__pfet_01v8_lvt[gm]
.endc
.end
