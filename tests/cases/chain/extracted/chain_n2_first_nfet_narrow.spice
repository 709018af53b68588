* chain_n2_first_nfet_narrow.spice  first nfet 11 % narrow, pfet 9 % wide
* ---------------------------------------------------------------------------
.subckt chain_n2_first_nfet_narrow IN OUT VDD VSS
X0 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1084 pd=1.3276 as=0.1084 ps=1.3276 w=0.3738 l=0.15
X1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.26552 pd=2.4112 as=0.26552 ps=2.4112 w=0.9156 l=0.15
X2 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1626 pd=1.7014 as=0.1626 ps=1.7014 w=0.5607 l=0.15
X3 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.39829 pd=3.3268 as=0.39829 ps=3.3268 w=1.3734 l=0.15
X4 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1626 pd=1.7014 as=0.1626 ps=1.7014 w=0.5607 l=0.15
X5 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.39829 pd=3.3268 as=0.39829 ps=3.3268 w=1.3734 l=0.15
Cw0 IN VSS 3.1e-16
Cw1 OUT VSS 6e-16
Cw2 VDD OUT 4e-16
Cw3 n1 OUT 2e-16
Cw4 n1 VSS 2.5e-16
Cw5 VDD VSS 1.2e-15
.ends chain_n2_first_nfet_narrow
