* write.sp  level, load and current of the farthest cell's write of a 1
* ---------------------------------------------------------------------------
* Run: ngspice -b study/write_driver/write.sp (tt, 27 C)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* The six devices of word 15 of build/extracted/column_16.spice, and the
* capacitors on its Q and QB with their far ends on AC ground
.subckt cell wbl wwl q qb vddc vss
xpd1 q   qb  vss  vss  sky130_fd_pr__nfet_01v8 ad=0.25325 pd=2.225 as=0.0588 ps=0.7 w=0.42 l=0.5
xpd2 vss q   qb   vss  sky130_fd_pr__nfet_01v8 ad=0.2173 pd=2.17 as=0.19175 ps=1.495 w=0.82 l=0.15
xpu2 vddc q  qb   vddc sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.6
xpu1 q   qb  vddc vddc sky130_fd_pr__pfet_01v8 ad=0.2772 pd=2.16 as=0.0588 ps=0.7 w=0.42 l=0.15
xar  qb  vss vddc vss  sky130_fd_pr__nfet_01v8 ad=0.19175 pd=1.495 as=0.0588 ps=0.7 w=0.42 l=0.15
xaw  wbl wwl q    vss  sky130_fd_pr__nfet_01v8 ad=0.5035 pd=4.33 as=0.25325 ps=2.225 w=1.9 l=0.15
cq   q   0  0.732f
cqb  qb  0  0.775f
.ends

* VDDC as the assist holds it in the write at tt, 1.8 V and 27 C
.param vddc = 1.54

vdd   vdd  0 1.8
vddc  vddc 0 {vddc}
vss   vss  0 0

* Q where AW, with WBL and WWL at VDD, meets PD1 while QB is still high
vqbf  qbf  0 {vddc}
xfree vdd vdd qf qbf vddc vss cell

* QB halfway down to that level with Q held there
vqh   qh   0 0.5
vqbh  qbh  0 1.0 ac 1
xhalf vdd vdd qh qbh vddc vss cell

.control
set num_threads=1
op
let q_held = v(qf)
let qb_half = ({vddc} + q_held) / 2
print q_held qb_half
alter vqh dc = $&q_held
alter vqbh dc = $&qb_half
op
let i_down = -i(vqbh)
print i_down
ac lin 1 100meg 100meg
let c_qb = imag(-i(vqbh)) / (2 * pi * 100e6)
print c_qb
.endc
.end
