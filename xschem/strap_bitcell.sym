v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* strap_bitcell.sym  bitcell array strap tile symbol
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
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -40 -60 0 1 0.2 0.2 {}
T {@name} -40 45 0 1 0.2 0.2 {}
T {VDD} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 23 0 0 0.2 0.2 {hcenter=true}
