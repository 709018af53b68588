v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* write_assist.sch  cell supply headers and word-line boost
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {write_assist} -60 -620 0 0 0.6 0.6 {}
T {cell supply headers and word-line boost} -60 -570 0 0 0.3 0.3 {}
N 220 -450 220 -480 {lab=VDD}
N 220 -390 220 -360 {lab=VDDC}
N 220 -420 280 -420 {lab=VDD}
N 180 -420 120 -420 {lab=WE}
N 480 -450 480 -480 {lab=VDD}
N 480 -390 480 -360 {lab=VDDC}
N 480 -420 540 -420 {lab=VDD}
N 440 -420 380 -420 {lab=VSS}
N 220 -270 220 -300 {lab=DIV}
N 220 -210 220 -180 {lab=VSS}
N 220 -240 280 -240 {lab=VSS}
N 180 -240 120 -240 {lab=WE}
N 740 -450 740 -480 {lab=VDD}
N 740 -390 740 -360 {lab=VWL}
N 740 -420 800 -420 {lab=VWL}
N 700 -420 640 -420 {lab=BST}
N 740 -270 740 -300 {lab=PLATE}
N 740 -210 740 -180 {lab=PLATE}
N 740 -240 800 -240 {lab=VSS}
N 700 -240 640 -240 {lab=VWL}
N 220 -50 220 -80 {lab=VDD}
N 220 10 220 40 {lab=BSTN}
N 220 -20 280 -20 {lab=VDD}
N 180 -20 120 -20 {lab=BST}
N 220 130 220 100 {lab=BSTN}
N 220 190 220 220 {lab=VSS}
N 220 160 280 160 {lab=VSS}
N 180 160 120 160 {lab=BST}
N 480 -50 480 -80 {lab=VDD}
N 480 10 480 40 {lab=PLATE}
N 480 -20 540 -20 {lab=VDD}
N 440 -20 380 -20 {lab=BSTN}
N 480 130 480 100 {lab=PLATE}
N 480 190 480 220 {lab=VSS}
N 480 160 540 160 {lab=VSS}
N 440 160 380 160 {lab=BSTN}
N 480 -270 480 -300 {lab=VDDC}
N 480 -210 480 -180 {lab=DIV}
N 480 -240 540 -240 {lab=VDD}
N 440 -240 380 -240 {lab=VSS}
C {devices/iopin.sym} 0 -440 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 0 -400 0 1 {name=p2 lab=VDDC sim_pinnumber=2}
C {devices/iopin.sym} 0 -360 0 1 {name=p3 lab=VSS sim_pinnumber=3}
C {devices/iopin.sym} 0 -320 0 1 {name=p4 lab=WE sim_pinnumber=4}
C {devices/iopin.sym} 0 -280 0 1 {name=p5 lab=BST sim_pinnumber=5}
C {devices/iopin.sym} 0 -240 0 1 {name=p6 lab=VWL sim_pinnumber=6}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=PH1
L=0.15
W=2.00
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 460 -420 0 0 {name=PH2
L=0.50
W=1.00
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 460 -240 0 0 {name=PL
L=0.15
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -240 0 0 {name=ND
L=0.15
W=1.00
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
C {sky130_fd_pr/pfet_01v8.sym} 720 -420 0 0 {name=PR
L=0.15
W=1.50
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 720 -240 0 0 {name=CB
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -20 0 0 {name=MP1
L=0.15
W=1.68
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
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MN1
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
C {sky130_fd_pr/pfet_01v8.sym} 460 -20 0 0 {name=MP2
L=0.15
W=2.00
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
C {sky130_fd_pr/nfet_01v8.sym} 460 160 0 0 {name=MN2
L=0.15
W=2.00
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
C {devices/lab_pin.sym} 220 -480 3 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -360 3 0 {name=l2 sig_type=std_logic lab=VDDC}
C {devices/lab_pin.sym} 280 -420 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -420 0 0 {name=l4 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 480 -480 3 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -360 3 0 {name=l6 sig_type=std_logic lab=VDDC}
C {devices/lab_pin.sym} 540 -420 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -300 3 1 {name=l9 sig_type=std_logic lab=DIV}
C {devices/lab_pin.sym} 220 -180 3 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -240 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -240 0 0 {name=l12 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 740 -480 3 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -360 3 0 {name=l14 sig_type=std_logic lab=VWL}
C {devices/lab_pin.sym} 800 -420 0 1 {name=l15 sig_type=std_logic lab=VWL}
C {devices/lab_pin.sym} 640 -420 0 0 {name=l16 sig_type=std_logic lab=PLATE}
C {devices/lab_pin.sym} 740 -300 3 1 {name=l17 sig_type=std_logic lab=PLATE}
C {devices/lab_pin.sym} 740 -180 3 0 {name=l18 sig_type=std_logic lab=PLATE}
C {devices/lab_pin.sym} 800 -240 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -240 0 0 {name=l20 sig_type=std_logic lab=VWL}
C {devices/lab_pin.sym} 220 -80 3 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 40 3 0 {name=l22 sig_type=std_logic lab=BSTN}
C {devices/lab_pin.sym} 280 -20 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l24 sig_type=std_logic lab=BST}
C {devices/lab_pin.sym} 220 100 3 1 {name=l25 sig_type=std_logic lab=BSTN}
C {devices/lab_pin.sym} 220 220 3 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 160 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 160 0 0 {name=l28 sig_type=std_logic lab=BST}
C {devices/lab_pin.sym} 480 -80 3 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 40 3 0 {name=l30 sig_type=std_logic lab=PLATE}
C {devices/lab_pin.sym} 540 -20 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l32 sig_type=std_logic lab=BSTN}
C {devices/lab_pin.sym} 480 100 3 1 {name=l33 sig_type=std_logic lab=PLATE}
C {devices/lab_pin.sym} 480 220 3 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 160 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 160 0 0 {name=l36 sig_type=std_logic lab=BSTN}
C {devices/lab_pin.sym} 480 -300 3 1 {name=l37 sig_type=std_logic lab=VDDC}
C {devices/lab_pin.sym} 480 -180 3 0 {name=l38 sig_type=std_logic lab=DIV}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l40 sig_type=std_logic lab=VSS}
