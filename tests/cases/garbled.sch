v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* garbled.sch  schematic with no complete device
* ---------------------------------------------------------------------------
}
G {}
C {sky130_fd_pr/nfet_01v8.sym 200 -240 0 0 name=PD1 L=0.50 W=0.42
N 220 -240 300 -240 {lab=VSS}
