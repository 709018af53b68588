* chain_n2_first_pfet_narrow.spice  first pfet 11 % narrow, nfet 9 % wide
* ---------------------------------------------------------------------------
.subckt chain_n2_first_pfet_narrow IN OUT VDD VSS
X0 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.13276 pd=1.4956 as=0.13276 ps=1.4956 w=0.4578 l=0.15
X1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2168 pd=2.0752 as=0.2168 ps=2.0752 w=0.7476 l=0.15
X2 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.19914 pd=1.9534 as=0.19914 ps=1.9534 w=0.6867 l=0.15
X3 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.32521 pd=2.8228 as=0.32521 ps=2.8228 w=1.1214 l=0.15
X4 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.19914 pd=1.9534 as=0.19914 ps=1.9534 w=0.6867 l=0.15
X5 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.32521 pd=2.8228 as=0.32521 ps=2.8228 w=1.1214 l=0.15
Cw0 IN VSS 3.1e-16
Cw1 OUT VSS 6e-16
Cw2 VDD OUT 4e-16
Cw3 n1 OUT 2e-16
Cw4 n1 VSS 2.5e-16
Cw5 VDD VSS 1.2e-15
.ends chain_n2_first_pfet_narrow
