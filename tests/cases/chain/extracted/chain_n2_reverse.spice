* chain_n2_reverse.spice  chain_n2_case from OUT back to IN
* ---------------------------------------------------------------------------
* The lines run from the output stage back, one finger has its drain and
* source swapped, one line is continued and the middle net has Magic's name.
.subckt chain_n2_reverse IN OUT VDD VSS
Cw5 VDD VSS 1.2e-15
X5 OUT a_120_340# VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 w=1.26 l=0.15
X4 VSS a_120_340# OUT VSS sky130_fd_pr__nfet_01v8 ad=0.1827 pd=1.84 as=0.1827 ps=1.84 w=0.63 l=0.15
Cw2 VDD OUT 0.4f
X3 OUT a_120_340# VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3654 pd=3.1 as=0.3654 ps=3.1
+ w=1.26 l=0.15
X2 OUT a_120_340# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1827 pd=1.84 as=0.1827 ps=1.84 w=0.63 l=0.15
Cw1 OUT VSS 0.6f
X1 a_120_340# IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X0 a_120_340# IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw3 a_120_340# OUT 2e-16
Cw4 a_120_340# VSS 2.5e-16
Cw0 IN VSS 3.1e-16
.ends chain_n2_reverse
.end
