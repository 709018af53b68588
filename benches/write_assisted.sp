* write_assisted.sp  assisted write of the array's cell
* ---------------------------------------------------------------------------
* A timed write on word 0 writes cell 0_0 from 1 to 0 on WBL0 and cell 0_1
* from 0 to 1 on WBL1. Then both DC margins are taken with WE held high and
* the write bench's slow WBL ramps, with the word line at VDD, because a
* bootstrap does not hold over the ramp. The block carries the rest of the
* 8x8 array as load.

vdd    vdd   0  {vdd}
vss    vss   0  0

* Loads of the 8x8 array less the block's own cells (60 cells on VDDC, 6
* cells on the selected word line, 8 on each other word line), measured on
* the extracted array_8x8 at tt, 1.8 V and 27 C (study/assist, loads).
* cvddc is the 60 cells' 377 fF less the 36 fF that their leakage devices
* below already put on VDDC.
.param cvddc = 341f
.param cword = 20.2f
.param cline = 27.0f

* Leakage of the 60 cells by their off devices, 30 cells holding a 1 and 30
* a 0, so that it follows corner and temperature. Keep in step with LEAKAGE
* in study/assist/run.
.subckt cell_leakage vddc vss
xpd1 vddc vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=30
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2 vddc vss vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.15 m=30
+ ad=0.2378 as=0.2378 pd=2.22 ps=2.22
xpu1 vss vddc vddc vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=30
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2 vss vddc vddc vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 m=30
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* ---------------------------------------------------------------------------
* Word-line drivers
* ---------------------------------------------------------------------------
* First stage on VDD, final stage on the word-line supply VWL that the
* assist lifts. Eight drivers hang on VWL, one for each word of the 8x8.

.subckt assisted_driver in out vdd vwl vss
xan mid in  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xap mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xbn out mid vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15
xbp out mid vwl vwl sky130_fd_pr__pfet_01v8 w=4.0  l=0.15
.ends

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* Timed write from 1 ns, WE around a 5 ns word-line pulse and the boost
* inside it. The boost ends before the driver turns off, so that VWL is back
* at VDD when the driver's gate swings up against it. From 20 ns WE and the
* word line stay high while WBL0 and WBL1 ramp back slowly, so that cell 0_0
* is written to 1 and cell 0_1 to 0.

vwe    we     0  pwl(0 0 1n 0 1.05n {vdd} 8n {vdd} 8.05n 0 20n 0 20.05n {vdd})
vbst   bst    0  pwl(0 0 4.5n 0 4.55n {vdd} 6.8n {vdd} 6.85n 0)
vword  word   0  pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 21n 0 21.05n {vdd})
vwbl0  wbl0   0  pwl(0 0     30n 0     10030n {vdd})
vwbl1  wbl1   0  pwl(0 {vdd} 30n {vdd} 10030n 0)
vsense vdd    vdda 0

xt wbl0 wbl1 vdd vdd wwl0 wwl1 vss vss vddc vss vdda we bst vwl assisted_2x2
xw0 word wwl0 vdd vwl vss assisted_driver
xw1 vss  wwl1 vdd vwl vss assisted_driver
xw2 vss  wl2  vdd vwl vss assisted_driver
xw3 vss  wl3  vdd vwl vss assisted_driver
xw4 vss  wl4  vdd vwl vss assisted_driver
xw5 vss  wl5  vdd vwl vss assisted_driver
xw6 vss  wl6  vdd vwl vss assisted_driver
xw7 vss  wl7  vdd vwl vss assisted_driver
cvddc  vddc  0  {cvddc}
xleak  vddc  vss cell_leakage
cwwl0  wwl0  0  {cword}
cwwl1  wwl1  0  {cline}
cwl2   wl2   0  {cline}
cwl3   wl3   0  {cline}
cwl4   wl4   0  {cline}
cwl5   wl5   0  {cline}
cwl6   wl6   0  {cline}
cwl7   wl7   0  {cline}

.ic v(xt.xarray.xbit_0_0.q)={vdd} v(xt.xarray.xbit_0_0.qb)=0
.ic v(xt.xarray.xbit_0_1.q)=0     v(xt.xarray.xbit_0_1.qb)={vdd}

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

bword  above   0  v = v(wwl0) - v(vdd)/2
bcell0 cell0   0  v = v(xt.xarray.xbit_0_0.q) - v(xt.xarray.xbit_0_0.qb)
bcell1 cell1   0  v = v(xt.xarray.xbit_0_1.q) - v(xt.xarray.xbit_0_1.qb)
bdip   dip     0  v = 1000*(v(vdd) - v(vddc))
bboost boost   0  v = 1000*(v(wwl0) - v(vdd))
bm0    margin0 0  v = 1000*v(wbl1)
bm1    margin1 0  v = 1000*(v(vdd) - v(wbl0))

* Highest gate voltage against source or drain of every kind of 1.8 V
* device here: the access device on WBL at 0, both stages of the selected
* driver, the boost capacitor, the precharge of VWL, the headers and the
* cells on VDDC
bgate  gate  0  v = max(max(max(abs(v(wwl0)-v(wbl0)), abs(v(wwl0)-v(xt.xarray.xbit_0_1.q))),
+                           max(abs(v(vwl)-v(xw0.mid)), abs(v(wwl0)-v(xw0.mid)))),
+                       max(max(abs(v(vwl)-v(xt.xassist.plate)), max(abs(v(bst)-v(vwl)), abs(v(bst)-v(vdd)))),
+                           max(max(abs(v(we)-v(vdd)), abs(v(we)-v(vddc))),
+                               max(abs(v(xt.xarray.xbit_0_1.q)-v(vddc)), abs(v(xt.xarray.xbit_0_0.qb)-v(vddc))))))

.control
set num_threads=1

* Timed write, judged after WWL has fallen, in a transient of its own with
* a largest step of 5 ps: a cell that regenerates slowly near its trip point
* needs it, and at ss and fs the write times move by at most 1 ps and the
* gate by at most 0.2 mV from 5 ps to 2 ps. Both write times are printed
* only when both writes ended on their value, so that a failed write leaves
* the figure without a value and the row fails.
tran 1p 16n 0 5p
let t_write0 = -1
let t_write1 = -1
meas tran t_write0 trig v(above) val=0 rise=1 targ v(cell0) val=0 fall=1
meas tran t_write1 trig v(above) val=0 rise=1 targ v(cell1) val=0 rise=1
meas tran end0 find v(cell0) at=15n
meas tran end1 find v(cell1) at=15n
meas tran dip_mv find v(dip) at=7n
meas tran boost_mv find v(boost) at=6.7n
meas tran i_assist find i(vsense) at=6.7n
meas tran gate_max_v max v(gate) from=0 to=16n
let written = 0
if t_write0 > 0
  if end0 < 0
    let written = written + 1
  end
end
if t_write1 > 0
  if end1 > 0
    let written = written + 1
  end
end
if written = 2
  let write0 = t_write0*1e9
  let write1 = t_write1*1e9
  echo "write_ns = $&write0"
  echo "write_ns = $&write1"
else
  echo "timed write failed, $&written of 2 writes ended on their value"
end
let static = i_assist*1e6
echo "static_ua = $&static"

* Slow WBL ramps with WE high, in a second transient from 0 whose largest
* step of 2 ns suits the ramps of 0.18 mV/ns. The timed write at its start
* is not judged here. A cell that is not on its value when its ramp starts
* at 30 ns never crosses from it, and its margin is left without a value.
tran 5p 10040n 0 2n
meas tran margin_w0_mv find v(margin0) when v(cell1)=0 fall=1 from=30n
meas tran margin_w1_mv find v(margin1) when v(cell0)=0 rise=1 from=30n
.endc

.end
