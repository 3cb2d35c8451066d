* StrongARM core from the built cells, latch sources split (as drawn) and joined (one source net)
.include models.spice
.include ../../../build/netlist/diff_pair_n.spice
.include ../../../build/netlist/latch_pair_n.spice
.include ../../../build/netlist/latch_pair_p.spice
.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f
.temp 27

VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
VINP inp 0 {vref + overdrive / 2}
VINN inn 0 {vref - overdrive / 2}

* split: the latch pair stands on the input pair's drains P and Q
XT1 tail1 clk 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 m=4
XI1 inp inn p1 q1 tail1 0 diff_pair_n
XN1 outn1 outp1 p1 q1 0 latch_pair_n
XP1 outn1 outp1 vdd vdd vdd latch_pair_p
XR1 outp1 clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XR2 outn1 clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XR3 p1 clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XR4 q1 clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
C1 outp1 0 {cload}
C2 outn1 0 {cload}

* joined: one source net, so both input-pair drains are one node
XT2 tail2 clk 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 m=4
XI2 inp inn pq2 pq2 tail2 0 diff_pair_n
XN2 outn2 outp2 pq2 pq2 0 latch_pair_n
XP2 outn2 outp2 vdd vdd vdd latch_pair_p
XR5 outp2 clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XR6 outn2 clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XR7 pq2 clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
C3 outp2 0 {cload}
C4 outn2 0 {cload}

.control
set num_threads=1
tran 2p 3n
meas tran split_outp find v(outp1) at=2.5n
meas tran split_outn find v(outn1) at=2.5n
meas tran joined_outp find v(outp2) at=2.5n
meas tran joined_outn find v(outn2) at=2.5n
meas tran split_fall_ps trig v(clk) val=0.6 rise=1 targ v(outn1) val=0.6 fall=1
let split_fall_ps = split_fall_ps * 1e12
let split_diff_mv = (split_outp - split_outn) * 1000
let joined_diff_mv = (joined_outp - joined_outn) * 1000
echo "split_fall_ps = $&split_fall_ps"
echo "split_diff_mv = $&split_diff_mv"
echo "joined_diff_mv = $&joined_diff_mv"
.endc
.end
