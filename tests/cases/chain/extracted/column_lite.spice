* column_lite.spice  two access devices on one bitline, as a load cell
* ---------------------------------------------------------------------------
.subckt column_lite BL WL0 WL1 VDDC VSS
X0 BL WL0 q0 VSS sky130_fd_pr__nfet_01v8 ad=0.266 pd=2.18 as=0.25325 ps=2.225 w=1.9 l=0.15
X1 q1 WL1 BL VSS sky130_fd_pr__nfet_01v8 ad=0.25325 pd=2.225 as=0.266 ps=2.18 w=1.9 l=0.15
Cw0 BL VSS 1.5e-15
Cw1 WL0 BL 1e-16
Cw2 BL WL1 1e-16
Cw3 VDDC VSS 2e-15
Cw4 q0 q1 5e-17
.ends column_lite
