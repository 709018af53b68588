* chain_n2_first_pfet_wide.spice  first pfet 11 % wide, nfet 9 % narrow
* ---------------------------------------------------------------------------
.subckt chain_n2_first_pfet_wide IN OUT VDD VSS
X0 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11084 pd=1.3444 as=0.11084 ps=1.3444 w=0.3822 l=0.15
X1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2704 pd=2.4448 as=0.2704 ps=2.4448 w=0.9324 l=0.15
X2 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.16626 pd=1.7266 as=0.16626 ps=1.7266 w=0.5733 l=0.15
X3 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.40559 pd=3.3772 as=0.40559 ps=3.3772 w=1.3986 l=0.15
X4 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.16626 pd=1.7266 as=0.16626 ps=1.7266 w=0.5733 l=0.15
X5 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.40559 pd=3.3772 as=0.40559 ps=3.3772 w=1.3986 l=0.15
Cw0 IN VSS 3.1e-16
Cw1 OUT VSS 6e-16
Cw2 VDD OUT 4e-16
Cw3 n1 OUT 2e-16
Cw4 n1 VSS 2.5e-16
Cw5 VDD VSS 1.2e-15
.ends chain_n2_first_pfet_wide
