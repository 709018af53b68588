v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* bitcell_asym6t.sym  asymmetric 6T SRAM bitcell symbol
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WBL dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=RBL dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=WWL dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=RWL dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -60 -80 0 1 0.2 0.2 {}
T {@name} -60 65 0 1 0.2 0.2 {}
T {WBL} -55 -25 0 0 0.2 0.2 {}
T {WWL} -55 15 0 0 0.2 0.2 {}
T {RBL} 55 -25 0 1 0.2 0.2 {}
T {RWL} 55 15 0 1 0.2 0.2 {}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 43 0 0 0.2 0.2 {hcenter=true}
