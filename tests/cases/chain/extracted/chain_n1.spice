* chain_n1.spice  one inverter
* ---------------------------------------------------------------------------
.subckt chain_n1 IN OUT VDD VSS
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
Cw0 IN VSS 3.1e-16
Cw1 OUT VSS 6e-16
Cw2 VDD OUT 4e-16
Cw3 IN OUT 2e-16
Cw4 IN VSS 2.5e-16
Cw5 VDD VSS 1.2e-15
.ends chain_n1
