* write_driver.sp  write driver on the write bitline of column_16
* ---------------------------------------------------------------------------
* Word 15 is written, because its cell sits at the far end of WBL0 from the
* column's pin. The WBL edges are taken as DIN switches at the start of each
* write cycle, while every word line is still low.

vdd    vdd   0  {vdd}
vss    vss   0  0

* ---------------------------------------------------------------------------
* Drivers of the bench
* ---------------------------------------------------------------------------

.subckt bench_inverter in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends

* Final stage on VWL, so that the selected word line follows the boost
.subckt bench_word_driver in out vdd vwl vss
xa in  mid vdd vss bench_inverter wn=0.42 wp=0.84
xb mid out vwl vss bench_inverter wn=2.0  wp=4.0
.ends

* ---------------------------------------------------------------------------
* Driver, column and assist
* ---------------------------------------------------------------------------
* RBL0 is held at VDD and every read word line low

xdriver din wbl vdd vss write_driver
xcolumn wbl vdd
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vddc vss column_16
xassist vdd vddc vss we bst vwl write_assist

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* Cycles of 7.5 ns from 1 ns and from 8.5 ns. WE is on 1 ns before the
* 5 ns word-line pulse and 1 ns after it, BST from 2.5 ns into the pulse
* to 0.2 ns before its end.

vdin   din    0  pwl(0 0 1n 0 1.05n {vdd} 8.5n {vdd} 8.55n 0)
vwe    we_in  0  pwl(0 0 1n 0 1.05n {vdd} 8n {vdd} 8.05n 0 8.5n 0 8.55n {vdd} 15.5n {vdd} 15.55n 0)
vbst   bst_in 0  pwl(0 0 4.5n 0 4.55n {vdd} 6.8n {vdd} 6.85n 0 12n 0 12.05n {vdd} 14.3n {vdd} 14.35n 0)
vword  word   0  pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 9.5n 0 9.55n {vdd} 14.5n {vdd} 14.55n 0)

xwea   we_in  we_b   vdd vss bench_inverter wn=0.42 wp=0.84
xweb   we_b   we     vdd vss bench_inverter wn=1.0  wp=2.0
xbsta  bst_in bst_b  vdd vss bench_inverter wn=0.42 wp=0.84
xbstb  bst_b  bst    vdd vss bench_inverter wn=0.42 wp=0.84

* Word 15 is written; the other 15 drivers hold their lines low on VWL
xw15   word   wwl15  vdd vwl vss bench_word_driver
xw0    vss    wwl0   vdd vwl vss bench_word_driver
xw1    vss    wwl1   vdd vwl vss bench_word_driver
xw2    vss    wwl2   vdd vwl vss bench_word_driver
xw3    vss    wwl3   vdd vwl vss bench_word_driver
xw4    vss    wwl4   vdd vwl vss bench_word_driver
xw5    vss    wwl5   vdd vwl vss bench_word_driver
xw6    vss    wwl6   vdd vwl vss bench_word_driver
xw7    vss    wwl7   vdd vwl vss bench_word_driver
xw8    vss    wwl8   vdd vwl vss bench_word_driver
xw9    vss    wwl9   vdd vwl vss bench_word_driver
xw10   vss    wwl10  vdd vwl vss bench_word_driver
xw11   vss    wwl11  vdd vwl vss bench_word_driver
xw12   vss    wwl12  vdd vwl vss bench_word_driver
xw13   vss    wwl13  vdd vwl vss bench_word_driver
xw14   vss    wwl14  vdd vwl vss bench_word_driver

* The first write takes QB from 0 to 1
.ic v(xcolumn.xbit_15_0.q)={vdd} v(xcolumn.xbit_15_0.qb)=0

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The step is held to 5 ps, half the widest that the post script accepts,
* so that a 10 % to 90 % edge is read to a few ps.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 16n 0 5p
let vdd = v(vdd)
let din = v(din)
let wbl = v(wbl)
let wwl = v(wwl15)
let q = v(xcolumn.xbit_15_0.q)
let qb = v(xcolumn.xbit_15_0.qb)
let vddc = v(vddc)
let vwl = v(vwl)
wrdata write_driver.txt vdd din wbl wwl q qb vddc vwl
.endc

.end
