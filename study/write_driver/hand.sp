* hand.sp  on resistance and own drain load of the write driver's last stage
* ---------------------------------------------------------------------------
* Run: ngspice -b study/write_driver/hand.sp (tt, 27 C)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* The four fingers of stage 2 as build/extracted/write_driver.spice holds
* them, with the nfet and pfet gates apart
.subckt last_stage wbl ngate pgate vdd vss
x2 wbl ngate vss vss sky130_fd_pr__nfet_01v8 ad=0.1127 pd=1.085 as=0.21332 ps=2.14 w=0.805 l=0.15
x3 vss ngate wbl vss sky130_fd_pr__nfet_01v8 ad=0.21332 pd=2.14 as=0.1127 ps=1.085 w=0.805 l=0.15
x6 wbl pgate vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2247 pd=1.885 as=0.42533 ps=3.74 w=1.605 l=0.15
x7 vdd pgate wbl vdd sky130_fd_pr__pfet_01v8 ad=0.42533 pd=3.74 as=0.2247 ps=1.885 w=1.605 l=0.15
.ends

vdd   vdd  0 1.8

* Pull-down on, pull-up on, and both off for the charge of the own drains
vfall fall 0 0.9
xfall fall vdd vdd vdd 0 last_stage
vrise rise 0 0.9
xrise rise 0 0 vdd 0 last_stage
vramp ramp 0 pwl(0 0 1n 0 2n 1.8 3n 1.8)
xoff  ramp 0 vdd vdd 0 last_stage

* Resistance of each half 10 mV from its rail, and the one DC load of a
* held high WBL: AW of the written cell, its gate on the boosted VWL
* (1.90 V) and Q held at VDDC (1.53 V) by PU1. A held low has none, because
* Q then sits at 0 V with WBL.
vlow  low  0 0.01
xlow  low vdd vdd vdd 0 last_stage
vhigh high 0 1.79
xhigh high 0 0 vdd 0 last_stage
vwl   wwl  0 1.9
vqh   qh   0 1.53
xawh  vdd wwl qh 0 sky130_fd_pr__nfet_01v8 ad=0.5035 pd=4.33 as=0.25325 ps=2.225 w=1.9 l=0.15

.control
set num_threads=1
op
let r_low = 0.01 / (-i(vlow))
let r_high = 0.01 / i(vhigh)
let i_aw = -i(vqh)
print r_low r_high i_aw

* Mean of V/I over the 10 % to 90 % swing, in equal steps of the output
dc vfall 0.18 1.62 0.01
let r_fall = v(fall) / (-i(vfall))
let r_n = mean(r_fall)
print r_n
dc vrise 0.18 1.62 0.01
let r_rise = (1.8 - v(rise)) / i(vrise)
let r_p = mean(r_rise)
print r_p

tran 5p 3n
let charge = integ(-i(vramp))
meas tran before find charge at=0.9n
meas tran after find charge at=2.9n
let c_own = (after - before) / 1.8
print c_own
.endc
.end
