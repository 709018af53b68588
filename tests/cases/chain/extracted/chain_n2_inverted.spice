* chain_n2_inverted.spice  f inverted, so stage 1 is 81 times the first inverter
* ---------------------------------------------------------------------------
.subckt chain_n2_inverted IN OUT VDD VSS
X0 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 ad=9.8658 pd=68.62 as=9.8658 ps=68.62 w=34.02 l=0.15
X1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 ad=19.732 pd=136.66 as=19.732 ps=136.66 w=68.04 l=0.15
X2 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=1.6443 pd=11.92 as=1.6443 ps=11.92 w=5.67 l=0.15
X3 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=3.2886 pd=23.26 as=3.2886 ps=23.26 w=11.34 l=0.15
X4 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=1.6443 pd=11.92 as=1.6443 ps=11.92 w=5.67 l=0.15
X5 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=3.2886 pd=23.26 as=3.2886 ps=23.26 w=11.34 l=0.15
Cw0 IN VSS 3.1e-16
Cw1 OUT VSS 6e-16
Cw2 VDD OUT 4e-16
Cw3 n1 OUT 2e-16
Cw4 n1 VSS 2.5e-16
Cw5 VDD VSS 1.2e-15
.ends chain_n2_inverted
