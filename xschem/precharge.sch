v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* precharge.sch  read bitline precharge pfet
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {precharge} -60 -420 0 0 0.6 0.6 {}
T {read bitline precharge, RBL to VDD while PRE_N is low} -60 -370 0 0 0.3 0.3 {}
N 220 -280 220 -250 {lab=VDD}
N 220 -220 300 -220 {lab=VDD}
N 220 -190 220 -160 {lab=RBL}
N 120 -220 180 -220 {lab=PRE_N}
C {devices/iopin.sym} 0 -280 0 1 {name=p1 lab=RBL sim_pinnumber=1}
C {devices/iopin.sym} 0 -240 0 1 {name=p2 lab=PRE_N sim_pinnumber=2}
C {devices/iopin.sym} 0 -200 0 1 {name=p3 lab=VDD sim_pinnumber=3}
C {sky130_fd_pr/pfet_01v8.sym} 200 -220 0 0 {name=M1
L=0.15
W=0.80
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
C {devices/lab_pin.sym} 220 -280 3 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -220 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -160 3 0 {name=l3 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l4 sig_type=std_logic lab=PRE_N}
