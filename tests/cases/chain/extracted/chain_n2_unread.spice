* chain_n2_unread.spice  a resistor, which the check cannot read
* ---------------------------------------------------------------------------
.subckt chain_n2_unread IN OUT VDD VSS
X0 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 OUT_1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
X3 OUT_1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
R0 OUT_1 OUT 12.5
Cw1 OUT VSS 6e-16
.ends chain_n2_unread
