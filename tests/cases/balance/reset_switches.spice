* reset_switches: the line forms of signoff extract for a cell whose substrate has no port
.subckt reset_switches P CLK Q OUTN OUTP VDD
X0 VDD CLK OUTP VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0882 pd=0.91 as=0.0882 ps=0.91 w=0.63 l=0.35
X1 OUTP CLK OUTN VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0882 pd=0.91 as=0.0882 ps=0.91 w=0.63 l=0.35
X2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0882 pd=0.91 as=0 ps=0 w=0.63 l=0.35
X3 Q CLK P VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0882 pd=0.91 as=0.0882 ps=0.91 w=0.63 l=0.35
X4 P CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0882 pd=0.91 as=0.0882 ps=0.91 w=0.63 l=0.35
X5 VDD CLK Q VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0882 pd=0.91 as=0.0882 ps=0.91 w=0.63 l=0.35
X6 OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0882 pd=0.91 as=0.0882 ps=0.91 w=0.63 l=0.35
Cw0 CLK OUTN 4e-17
Cw1 CLK OUTP 4e-17
Cw2 CLK P 3.9e-17
Cw3 CLK Q 3.9e-17
Cw4 CLK VDD 2.1e-15
Cw5 CLK untied_substrate 3.4e-17
Cw6 OUTN OUTP 2.6e-16
Cw7 OUTN P 6.7e-16
Cw8 OUTP Q 6.7e-16
Cw9 OUTN VDD 1.09e-15
Cw10 OUTP VDD 1.09e-15
Cw11 OUTN untied_substrate 1.4e-17
Cw12 OUTP untied_substrate 1.4e-17
Cw13 P Q 8.75e-16
Cw14 P VDD 4.82e-16
Cw15 Q VDD 4.82e-16
Cw16 P untied_substrate 1.4e-17
Cw17 Q untied_substrate 1.4e-17
Cw18 VDD untied_substrate 7.36e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends reset_switches
