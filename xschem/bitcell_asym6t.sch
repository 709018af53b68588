v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* bitcell_asym6t.sch  asymmetric 6T SRAM bitcell
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {bitcell_asym6t} -60 -600 0 0 0.6 0.6 {}
T {asymmetric 6T SRAM bitcell} -60 -550 0 0 0.3 0.3 {}
N 220 -460 220 -430 {lab=VDD}
N 220 -400 300 -400 {lab=VDD}
N 220 -370 220 -320 {lab=Q}
N 220 -320 220 -270 {lab=Q}
N 220 -320 280 -320 {lab=Q}
N 180 -400 180 -320 {lab=QB}
N 180 -320 180 -240 {lab=QB}
N 120 -320 180 -320 {lab=QB}
N 220 -240 300 -240 {lab=VSS}
N 220 -210 220 -180 {lab=VSS}
N 480 -460 480 -430 {lab=VDD}
N 400 -400 480 -400 {lab=VDD}
N 480 -370 480 -320 {lab=QB}
N 480 -320 480 -270 {lab=QB}
N 420 -320 480 -320 {lab=QB}
N 520 -400 520 -320 {lab=Q}
N 520 -320 520 -240 {lab=Q}
N 520 -320 580 -320 {lab=Q}
N 400 -240 480 -240 {lab=VSS}
N 480 -210 480 -180 {lab=VSS}
N 220 -40 220 -10 {lab=Q}
N 120 20 180 20 {lab=WWL}
N 220 20 300 20 {lab=VSS}
N 220 50 220 80 {lab=WBL}
N 480 -40 480 -10 {lab=QB}
N 520 20 580 20 {lab=RWL}
N 400 20 480 20 {lab=VSS}
N 480 50 480 80 {lab=RBL}
C {devices/iopin.sym} 0 -460 0 1 {name=p1 lab=WBL sim_pinnumber=1}
C {devices/iopin.sym} 0 -420 0 1 {name=p2 lab=RBL sim_pinnumber=2}
C {devices/iopin.sym} 0 -380 0 1 {name=p3 lab=WWL sim_pinnumber=3}
C {devices/iopin.sym} 0 -340 0 1 {name=p4 lab=RWL sim_pinnumber=4}
C {devices/iopin.sym} 0 -280 0 1 {name=p5 lab=VDD sim_pinnumber=5}
C {devices/iopin.sym} 0 -240 0 1 {name=p6 lab=VSS sim_pinnumber=6}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=PU1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -240 0 0 {name=PD1
L=0.50
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 1 {name=PU2
L=0.60
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -240 0 1 {name=PD2
L=0.15
W=0.82
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 20 0 0 {name=AW
L=0.15
W=1.90
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 20 0 1 {name=AR
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -460 3 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -400 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -320 0 1 {name=l3 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 120 -320 0 0 {name=l4 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 300 -240 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -180 3 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -460 3 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l9 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 580 -320 0 1 {name=l10 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -180 3 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -40 3 1 {name=l13 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 120 20 0 0 {name=l14 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 300 20 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 80 3 0 {name=l16 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 480 -40 3 1 {name=l17 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 580 20 0 1 {name=l18 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 400 20 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 80 3 0 {name=l20 sig_type=std_logic lab=RBL}
