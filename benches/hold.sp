* hold.sp  hold butterfly of the bitcell, both word lines low
* ---------------------------------------------------------------------------
* Instance xa has Q forced and gives the read-side curve QB(Q); instance xb
* has QB forced and gives the write-side curve Q(QB). Each curve depends only
* on its own inverter, so the two instances make one cell's butterfly, also
* under mismatch.

vdd    vdd   0  {vdd}
vss    vss   0  0
vsweep sweep 0  0

* bitlines precharged, word lines low
xa vdd vdd vss vss vdd vss bitcell_asym6t
xb vdd vdd vss vss vdd vss bitcell_asym6t

bq  xa.q  0  v = v(vdd)*v(sweep)
bqb xb.qb 0  v = v(vdd)*v(sweep)

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 1 0.002
wrdata butterfly.txt v(vdd) v(xa.q) v(xa.qb) v(xb.q) v(xb.qb)
.endc

.end
