v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* strap_ptap.sch  p-tap strap with decap
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {strap_ptap} -60 -420 0 0 0.6 0.6 {}
T {p-tap strap with decap} -60 -370 0 0 0.3 0.3 {}
N 220 -280 220 -250 {lab=VSS}
N 220 -220 300 -220 {lab=VSS}
N 220 -190 220 -160 {lab=VSS}
N 120 -220 180 -220 {lab=VDD}
C {devices/iopin.sym} 0 -240 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 0 -200 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=DECAP
L=0.50
W=0.84
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -280 3 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -220 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -160 3 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l4 sig_type=std_logic lab=VDD}
