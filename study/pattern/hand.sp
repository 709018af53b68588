* hand.sp  read current and RBL capacitance for the read time
* ---------------------------------------------------------------------------
* Run: ngspice -b study/pattern/hand.sp (tt, 27 C)
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
* The capacitance of RBL0 on the extracted array_8x8, word lines low, the
* other lines at VDD, with the extracted precharge cell off on it: the
* charge that RBL0 gives up from 1.8 V to 0.9 V over 1 ns, divided by 0.9 V.
* Written by signoff run signoff/sram.toml; run from the project's root.
.include build/signoff/sram/netlists/array_8x8.spice
.include build/signoff/sram/netlists/precharge.spice
vdd  vdd  0 1.8
vstep rbl0 0 pwl(0 1.8 1n 1.8 2n 0.9 3n 0.9)
xdut vdd vdd vdd vdd vdd vdd vdd vdd rbl0 vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 array_8x8
xpre rbl0 vdd vdd precharge

* The read port of a cell holding QB = 0: AR from RBL to QB, gated by RWL at
* VDD, and PD2 from QB to VSS, gated by Q at VDD, with the sizes of the
* bitcell's schematic
vrbl rbl 0 1.8
vrwl rwl 0 1.8
vq   q   0 1.8
xar qb rwl rbl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpd2 qb q 0 0 sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
.control
set num_threads=1
op
let full = -i(vrbl)
dc vrbl 0.9 0.9 0.1
let half = -i(vrbl)
print op1.full half
tran 5p 3n
let charge = integ(i(vstep))
meas tran before find charge at=0.9n
meas tran after find charge at=2.9n
let crbl = (after - before) / 0.9
print crbl
.endc
.end
