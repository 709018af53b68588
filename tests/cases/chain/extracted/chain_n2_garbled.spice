* chain_n2_garbled.spice  a width that is not a number
* ---------------------------------------------------------------------------
.subckt chain_n2_garbled IN OUT VDD VSS
X0 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2.6 l=0.15
X3 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
Cw1 OUT VSS 6e-16
.ends chain_n2_garbled
