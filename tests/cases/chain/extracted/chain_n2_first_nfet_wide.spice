* chain_n2_first_nfet_wide.spice  first nfet 11 % wide, pfet 9 % narrow
* ---------------------------------------------------------------------------
.subckt chain_n2_first_nfet_wide IN OUT VDD VSS
X0 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1352 pd=1.5124 as=0.1352 ps=1.5124 w=0.4662 l=0.15
X1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.22168 pd=2.1088 as=0.22168 ps=2.1088 w=0.7644 l=0.15
X2 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2028 pd=1.9786 as=0.2028 ps=1.9786 w=0.6993 l=0.15
X3 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.33251 pd=2.8732 as=0.33251 ps=2.8732 w=1.1466 l=0.15
X4 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2028 pd=1.9786 as=0.2028 ps=1.9786 w=0.6993 l=0.15
X5 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.33251 pd=2.8732 as=0.33251 ps=2.8732 w=1.1466 l=0.15
Cw0 IN VSS 3.1e-16
Cw1 OUT VSS 6e-16
Cw2 VDD OUT 4e-16
Cw3 n1 OUT 2e-16
Cw4 n1 VSS 2.5e-16
Cw5 VDD VSS 1.2e-15
.ends chain_n2_first_nfet_wide
