* read_amp.sp  threshold and delay of the read amplifier
* ---------------------------------------------------------------------------
* RBL is swept from 0 to VDD for the threshold, then falls over 0.5 ns as in
* a read of 0 and rises over 0.5 ns as in a precharge, with 30 fF on DOUT.
* Both analyses go to one table, the sweep first.

vdd    vdd   0  {vdd}
vss    vss   0  0

* RBL as a share of VDD, so that one source serves the sweep and the ramps
vshape shape 0  pwl(0 1 1n 1 1.5n 0 4n 0 4.5n 1)
brbl   rbl   0  v = v(vdd)*v(shape)

xamp   rbl dout vdd vss read_amp
cload  dout  0  30f

.control
set wr_singlescale
set wr_vecnames
dc vshape 0 1 0.001
wrdata read_amp.txt v(vdd) v(rbl) v(dout)
set appendwrite
tran 2p 7n
wrdata read_amp.txt v(vdd) v(rbl) v(dout)
.endc

.end
