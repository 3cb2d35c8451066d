* gated_comparator: every partner capacitance equal
.subckt gated_comparator INP INN CLK OUTP OUTN VDD VSS
X0 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
X1 P INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.35
X2 Q INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.35
X3 OUTN OUTP P VSS sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
X4 OUTP OUTN Q VSS sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
X5 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.35
X6 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.35
X7 P CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.35
X8 Q CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.35
X9 OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.35
X10 OUTP CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.35
Cw0 P VSS 2.5e-15
Cw1 Q VSS 2.5e-15
Cw2 OUTP VSS 1.8e-15
Cw3 OUTN VSS 1.8e-15
Cw4 P Q 1e-16
Cw5 OUTP OUTN 4e-16
Cw6 P OUTN 8e-16
Cw7 Q OUTP 8e-16
Cw8 P OUTP 5e-17
Cw9 Q OUTN 5e-17
Cw10 P INP 2e-16
Cw11 Q INN 2e-16
Cw12 P INN 3e-17
Cw13 Q INP 3e-17
Cw14 P TAIL 1e-16
Cw15 Q TAIL 1e-16
Cw16 OUTP VDD 3e-16
Cw17 OUTN VDD 3e-16
Cw18 OUTP CLK 1e-16
Cw19 OUTN CLK 1e-16
Cw20 P CLK 7e-17
Cw21 Q CLK 7e-17
Cw22 INP VSS 3.1e-15
Cw23 INN VSS 3.1e-15
Cw24 TAIL VSS 1.2e-15
Cw25 CLK VSS 1.5e-15
Cw26 VDD VSS 5e-15
.ends gated_comparator
