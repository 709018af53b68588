v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* no_width.sch  schematic device without W
* ---------------------------------------------------------------------------
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -240 0 0 {name=PD1
L=0.50
nf=1
model=nfet_01v8
}
