v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* pair_nfet.sch  nfet pair with shared source
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {pair_nfet} -60 -460 0 0 0.6 0.6 {}
T {nfet pair sharing its source} -60 -410 0 0 0.3 0.3 {}
N 220 -280 220 -250 {lab=DA}
N 220 -220 300 -220 {lab=B}
N 220 -190 220 -160 {lab=S}
N 120 -220 180 -220 {lab=GA}
N 520 -280 520 -250 {lab=DB}
N 520 -220 600 -220 {lab=B}
N 520 -190 520 -160 {lab=S}
N 420 -220 480 -220 {lab=GB}
C {devices/iopin.sym} 0 -320 0 1 {name=p1 lab=DA sim_pinnumber=1}
C {devices/iopin.sym} 0 -280 0 1 {name=p2 lab=GA sim_pinnumber=2}
C {devices/iopin.sym} 0 -240 0 1 {name=p3 lab=DB sim_pinnumber=3}
C {devices/iopin.sym} 0 -200 0 1 {name=p4 lab=GB sim_pinnumber=4}
C {devices/iopin.sym} 0 -160 0 1 {name=p5 lab=S sim_pinnumber=5}
C {devices/iopin.sym} 0 -120 0 1 {name=p6 lab=B sim_pinnumber=6}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=MA
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -220 0 0 {name=MB
L=0.15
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
C {devices/lab_pin.sym} 220 -280 3 1 {name=l1 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 300 -220 0 1 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 -160 3 0 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l4 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 520 -280 3 1 {name=l5 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 600 -220 0 1 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 520 -160 3 0 {name=l7 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l8 sig_type=std_logic lab=GB}
