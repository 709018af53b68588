* driver_case.spice  input inverter of 0.50/1.00 and two stages at 3
* ---------------------------------------------------------------------------
.subckt driver_case DIN WBL VDD VSS
X0 n0 DIN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X1 n0 DIN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 n1 n0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 n1 n0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X4 WBL n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1827 pd=1.84 as=0.1827 ps=1.84 w=0.63 l=0.15
X5 WBL n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 w=1.26 l=0.15
X6 WBL n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1827 pd=1.84 as=0.1827 ps=1.84 w=0.63 l=0.15
X7 WBL n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 w=1.26 l=0.15
Cw0 DIN VSS 3.1e-16
Cw1 WBL VSS 6e-16
Cw2 VDD WBL 4e-16
Cw3 n1 WBL 2e-16
Cw4 n1 VSS 2.5e-16
Cw5 VDD VSS 1.2e-15
.ends driver_case
