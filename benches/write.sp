* write.sp  write margins and N-curve of the bitcell
* ---------------------------------------------------------------------------
* xw0 holds a 1 and is written to 0, xw1 holds a 0 and is written to 1. Each
* has WWL at VDD and its WBL ramped from the level that holds the state, and
* the flip is where Q crosses QB. A write that never flips leaves its
* measure empty, so its margin is not printed at all.

vdd    vdd   0  {vdd}
vss    vss   0  0

* The cell slows down near its flip point, so a fast ramp overshoots it. A
* 500 ns ramp read the write of a 1 at fs 24 mV low; this one, 0.18 mV/ns at
* 1.8 V, reads within 2 mV of the limit of slower ramps.
vwbl0  wbl0  0  pwl(0 {vdd} 10n {vdd} 10010n 0)
vwbl1  wbl1  0  pwl(0 0     10n 0     10010n {vdd})

xw0 wbl0 vdd vdd vss vdd vss bitcell_asym6t
xw1 wbl1 vdd vdd vss vdd vss bitcell_asym6t
.ic v(xw0.q)={vdd} v(xw0.qb)=0 v(xw1.q)=0 v(xw1.qb)={vdd}

* margins in mV, so that one measure each gives the figure
bm0 margin0 0  v = 1000*v(wbl0)
bm1 margin1 0  v = 1000*(v(vdd) - v(wbl1))

* N-curve of Q in hold: the current that the forcing source drives into Q
vsweep sweep 0  0
xn vdd vdd vss vss vdd vss bitcell_asym6t
bn forced 0  v = v(vdd)*v(sweep)
vn forced xn.q 0

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 1 0.001
wrdata ncurve.txt v(vdd) v(xn.q) i(vn)

tran 1n 10020n
meas tran margin_w0_mv find v(margin0) when v(xw0.q)=v(xw0.qb)
meas tran margin_w1_mv find v(margin1) when v(xw1.q)=v(xw1.qb)
.endc

.end
