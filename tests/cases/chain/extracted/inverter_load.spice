* inverter_load.spice  one inverter of the first widths, its output inside
* ---------------------------------------------------------------------------
.subckt inverter_load A VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends inverter_load
