* chain_n3_falling.spice  steps of 3.5 and then 3.0
* ---------------------------------------------------------------------------
.subckt chain_n3_falling IN OUT VDD VSS
X0 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.21315 pd=2.05 as=0.21315 ps=2.05 w=0.735 l=0.15
X3 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.4263 pd=3.52 as=0.4263 ps=3.52 w=1.47 l=0.15
X4 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.21315 pd=2.05 as=0.21315 ps=2.05 w=0.735 l=0.15
X5 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.4263 pd=3.52 as=0.4263 ps=3.52 w=1.47 l=0.15
X6 OUT n2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.63945 pd=4.99 as=0.63945 ps=4.99 w=2.205 l=0.15
X7 OUT n2 VDD VDD sky130_fd_pr__pfet_01v8 ad=1.2789 pd=9.4 as=1.2789 ps=9.4 w=4.41 l=0.15
X8 OUT n2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.63945 pd=4.99 as=0.63945 ps=4.99 w=2.205 l=0.15
X9 OUT n2 VDD VDD sky130_fd_pr__pfet_01v8 ad=1.2789 pd=9.4 as=1.2789 ps=9.4 w=4.41 l=0.15
Cw0 IN VSS 3.1e-16
Cw1 OUT VSS 6e-16
Cw2 VDD OUT 4e-16
Cw3 n2 OUT 2e-16
Cw4 n1 VSS 2.5e-16
Cw5 VDD VSS 1.2e-15
.ends chain_n3_falling
