* precharge.sp  read bitline precharge on the extracted 16-word column
* ---------------------------------------------------------------------------
* RBL0 of column_16 starts fully discharged and the precharge pulls it back
* when PRE_N falls. The time runs from PRE_N at 50 % to RBL at 90 % of VDD.

vdd    vdd   0  {vdd}
vss    vss   0  0

* ---------------------------------------------------------------------------
* Precharge driver
* ---------------------------------------------------------------------------

.subckt precharge_inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

vpre   pre   0  pwl(0 0 0.2n 0 0.25n {vdd})
xdrive pre   pre_n  vdd vss precharge_inverter

* ---------------------------------------------------------------------------
* Precharge on the column
* ---------------------------------------------------------------------------
* Word lines low and WBL0 at VSS. Every cell holds QB = 0, so that the
* leakage of all 16 read access devices pulls against the precharge.

xpre rbl pre_n vdd precharge
xcol vss rbl
+    vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+    vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+    vdd vss column_16

.ic v(rbl)=0
.ic v(xcol.xbit_0_0.q)={vdd}  v(xcol.xbit_0_0.qb)=0
.ic v(xcol.xbit_1_0.q)={vdd}  v(xcol.xbit_1_0.qb)=0
.ic v(xcol.xbit_2_0.q)={vdd}  v(xcol.xbit_2_0.qb)=0
.ic v(xcol.xbit_3_0.q)={vdd}  v(xcol.xbit_3_0.qb)=0
.ic v(xcol.xbit_4_0.q)={vdd}  v(xcol.xbit_4_0.qb)=0
.ic v(xcol.xbit_5_0.q)={vdd}  v(xcol.xbit_5_0.qb)=0
.ic v(xcol.xbit_6_0.q)={vdd}  v(xcol.xbit_6_0.qb)=0
.ic v(xcol.xbit_7_0.q)={vdd}  v(xcol.xbit_7_0.qb)=0
.ic v(xcol.xbit_8_0.q)={vdd}  v(xcol.xbit_8_0.qb)=0
.ic v(xcol.xbit_9_0.q)={vdd}  v(xcol.xbit_9_0.qb)=0
.ic v(xcol.xbit_10_0.q)={vdd} v(xcol.xbit_10_0.qb)=0
.ic v(xcol.xbit_11_0.q)={vdd} v(xcol.xbit_11_0.qb)=0
.ic v(xcol.xbit_12_0.q)={vdd} v(xcol.xbit_12_0.qb)=0
.ic v(xcol.xbit_13_0.q)={vdd} v(xcol.xbit_13_0.qb)=0
.ic v(xcol.xbit_14_0.q)={vdd} v(xcol.xbit_14_0.qb)=0
.ic v(xcol.xbit_15_0.q)={vdd} v(xcol.xbit_15_0.qb)=0

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

bgate  gate   0  v = v(pre_n) - 0.5*v(vdd)
blevel level  0  v = v(rbl) - 0.9*v(vdd)
bstart start  0  v = v(rbl)/v(vdd)

.control
set num_threads=1
tran 1p 3n

* The time is printed only when RBL was below 1 % of VDD as the driver's
* input began to rise, because a bitline that had already risen would read
* fast. Later, PRE_N's edge couples RBL a little below 0 V.
let t_pre = -1
meas tran t_pre trig v(gate) val=0 fall=1 targ v(level) val=0 rise=1
meas tran start_share find v(start) at=0.2n
if t_pre > 0
  if start_share < 0.01
    let figure = t_pre*1e9
    echo "precharge_ns = $&figure"
  else
    echo "RBL started at $&start_share of VDD, not fully discharged"
  end
else
  echo "RBL never reached 90 % of VDD"
end
.endc

.end
