* chain_n2_cut.spice  a netlist cut off before its .ends
* ---------------------------------------------------------------------------
.subckt chain_n2_cut IN OUT VDD VSS
X0 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
