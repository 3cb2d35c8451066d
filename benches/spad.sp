* behavioural SPAD of the pixel, with its precharge PMOS and active quencher

* The cathode k is the quench node. cj holds it; once trig rises above vdd/2 the avalanche branch
* (rav to the breakdown level vdd - vexcess) discharges it until it reaches that level, as a
* Geiger-mode SPAD with 1 V of excess bias does. arm_b low precharges k to vdd through the PMOS,
* and quench high pulls k to ground through the NMOS.
.subckt spad_pixel k trig arm_b quench vdd vss cj=50f rav=1k vexcess=1
cj k vss {cj}
bavalanche k vss i = {1/rav} * (v(trig, vss) > v(vdd, vss) / 2) * max(v(k, vss) - (v(vdd, vss) - {vexcess}), 0)
xprecharge k arm_b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 mult=1 m=1
xquench k quench vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 mult=1 m=1
.ends
