* retention.sp  hold butterfly on a falling supply grid
* ---------------------------------------------------------------------------
* The supply steps down from 1.00 V in 10 mV steps, so this bench does not
* use the corner's supply. The post script reads one table for each step.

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
let step = 100
while step > 0
  let supply = step*0.01
  alter vdd dc = supply
  dc vsweep 0 1 0.002
  wrdata retention.txt v(vdd) v(xa.q) v(xa.qb) v(xb.q) v(xb.qb)
  set appendwrite
  let step = step - 1
end
.endc

.end
