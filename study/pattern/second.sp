* second.sp  second measure of read_ns, one read at tt
* ---------------------------------------------------------------------------
* Run from the project's root after signoff run signoff/sram.toml:
* ngspice -b study/pattern/second.sp (tt, 1.8 V, 27 C). The read of word 0
* (0x55) with the pattern testbench's read driver and the extracted
* precharge cells; ngspice's
* own measure gives the time from the driver's input edge at half VDD to
* RBL1, a read of a 0, at half VDD.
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
.param vdd=1.8
.include build/signoff/sram/netlists/array_8x8.spice
.include build/signoff/sram/netlists/precharge.spice
vdd  vdd 0 {vdd}
vss  vss 0 0
.subckt pattern_inverter in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends
xdut vdd vdd vdd vdd vdd vdd vdd vdd rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7
+ 0 0 0 0 0 0 0 0 rwl0 0 0 0 0 0 0 0 vdd vss array_8x8
vrwl0 rwl0_in 0 pulse(0 {vdd} 1n 0.05n 0.05n 0.7n 1u)
xrwl0a rwl0_in rwl0_b vdd vss pattern_inverter wn=0.42 wp=0.84
xrwl0b rwl0_b rwl0 vdd vss pattern_inverter wn=1.0 wp=2.0
vpre pre 0 pwl(0 {vdd} 0.95n {vdd} 1n 0)
xpre pre pcb vdd vss pattern_inverter wn=1.0 wp=2.0
xpre0 rbl0 pcb vdd precharge
xpre1 rbl1 pcb vdd precharge
xpre2 rbl2 pcb vdd precharge
xpre3 rbl3 pcb vdd precharge
xpre4 rbl4 pcb vdd precharge
xpre5 rbl5 pcb vdd precharge
xpre6 rbl6 pcb vdd precharge
xpre7 rbl7 pcb vdd precharge
.ic v(xdut.xbit_0_0_q)=0 v(xdut.xbit_0_0_qb)={vdd}
.ic v(xdut.xbit_0_1_q)={vdd} v(xdut.xbit_0_1_qb)=0
.ic v(xdut.xbit_0_2_q)=0 v(xdut.xbit_0_2_qb)={vdd}
.ic v(xdut.xbit_0_3_q)={vdd} v(xdut.xbit_0_3_qb)=0
.ic v(xdut.xbit_0_4_q)=0 v(xdut.xbit_0_4_qb)={vdd}
.ic v(xdut.xbit_0_5_q)={vdd} v(xdut.xbit_0_5_qb)=0
.ic v(xdut.xbit_0_6_q)=0 v(xdut.xbit_0_6_qb)={vdd}
.ic v(xdut.xbit_0_7_q)={vdd} v(xdut.xbit_0_7_qb)=0
.ic v(xdut.xbit_1_0_q)=0 v(xdut.xbit_1_0_qb)={vdd}
.ic v(xdut.xbit_1_1_q)=0 v(xdut.xbit_1_1_qb)={vdd}
.ic v(xdut.xbit_1_2_q)=0 v(xdut.xbit_1_2_qb)={vdd}
.ic v(xdut.xbit_1_3_q)=0 v(xdut.xbit_1_3_qb)={vdd}
.ic v(xdut.xbit_1_4_q)=0 v(xdut.xbit_1_4_qb)={vdd}
.ic v(xdut.xbit_1_5_q)=0 v(xdut.xbit_1_5_qb)={vdd}
.ic v(xdut.xbit_1_6_q)=0 v(xdut.xbit_1_6_qb)={vdd}
.ic v(xdut.xbit_1_7_q)=0 v(xdut.xbit_1_7_qb)={vdd}
.ic v(xdut.xbit_2_0_q)=0 v(xdut.xbit_2_0_qb)={vdd}
.ic v(xdut.xbit_2_1_q)=0 v(xdut.xbit_2_1_qb)={vdd}
.ic v(xdut.xbit_2_2_q)=0 v(xdut.xbit_2_2_qb)={vdd}
.ic v(xdut.xbit_2_3_q)=0 v(xdut.xbit_2_3_qb)={vdd}
.ic v(xdut.xbit_2_4_q)=0 v(xdut.xbit_2_4_qb)={vdd}
.ic v(xdut.xbit_2_5_q)=0 v(xdut.xbit_2_5_qb)={vdd}
.ic v(xdut.xbit_2_6_q)=0 v(xdut.xbit_2_6_qb)={vdd}
.ic v(xdut.xbit_2_7_q)=0 v(xdut.xbit_2_7_qb)={vdd}
.ic v(xdut.xbit_3_0_q)=0 v(xdut.xbit_3_0_qb)={vdd}
.ic v(xdut.xbit_3_1_q)=0 v(xdut.xbit_3_1_qb)={vdd}
.ic v(xdut.xbit_3_2_q)=0 v(xdut.xbit_3_2_qb)={vdd}
.ic v(xdut.xbit_3_3_q)=0 v(xdut.xbit_3_3_qb)={vdd}
.ic v(xdut.xbit_3_4_q)=0 v(xdut.xbit_3_4_qb)={vdd}
.ic v(xdut.xbit_3_5_q)=0 v(xdut.xbit_3_5_qb)={vdd}
.ic v(xdut.xbit_3_6_q)=0 v(xdut.xbit_3_6_qb)={vdd}
.ic v(xdut.xbit_3_7_q)=0 v(xdut.xbit_3_7_qb)={vdd}
.ic v(xdut.xbit_4_0_q)=0 v(xdut.xbit_4_0_qb)={vdd}
.ic v(xdut.xbit_4_1_q)=0 v(xdut.xbit_4_1_qb)={vdd}
.ic v(xdut.xbit_4_2_q)=0 v(xdut.xbit_4_2_qb)={vdd}
.ic v(xdut.xbit_4_3_q)=0 v(xdut.xbit_4_3_qb)={vdd}
.ic v(xdut.xbit_4_4_q)=0 v(xdut.xbit_4_4_qb)={vdd}
.ic v(xdut.xbit_4_5_q)=0 v(xdut.xbit_4_5_qb)={vdd}
.ic v(xdut.xbit_4_6_q)=0 v(xdut.xbit_4_6_qb)={vdd}
.ic v(xdut.xbit_4_7_q)=0 v(xdut.xbit_4_7_qb)={vdd}
.ic v(xdut.xbit_5_0_q)=0 v(xdut.xbit_5_0_qb)={vdd}
.ic v(xdut.xbit_5_1_q)=0 v(xdut.xbit_5_1_qb)={vdd}
.ic v(xdut.xbit_5_2_q)=0 v(xdut.xbit_5_2_qb)={vdd}
.ic v(xdut.xbit_5_3_q)=0 v(xdut.xbit_5_3_qb)={vdd}
.ic v(xdut.xbit_5_4_q)=0 v(xdut.xbit_5_4_qb)={vdd}
.ic v(xdut.xbit_5_5_q)=0 v(xdut.xbit_5_5_qb)={vdd}
.ic v(xdut.xbit_5_6_q)=0 v(xdut.xbit_5_6_qb)={vdd}
.ic v(xdut.xbit_5_7_q)=0 v(xdut.xbit_5_7_qb)={vdd}
.ic v(xdut.xbit_6_0_q)=0 v(xdut.xbit_6_0_qb)={vdd}
.ic v(xdut.xbit_6_1_q)=0 v(xdut.xbit_6_1_qb)={vdd}
.ic v(xdut.xbit_6_2_q)=0 v(xdut.xbit_6_2_qb)={vdd}
.ic v(xdut.xbit_6_3_q)=0 v(xdut.xbit_6_3_qb)={vdd}
.ic v(xdut.xbit_6_4_q)=0 v(xdut.xbit_6_4_qb)={vdd}
.ic v(xdut.xbit_6_5_q)=0 v(xdut.xbit_6_5_qb)={vdd}
.ic v(xdut.xbit_6_6_q)=0 v(xdut.xbit_6_6_qb)={vdd}
.ic v(xdut.xbit_6_7_q)=0 v(xdut.xbit_6_7_qb)={vdd}
.ic v(xdut.xbit_7_0_q)=0 v(xdut.xbit_7_0_qb)={vdd}
.ic v(xdut.xbit_7_1_q)=0 v(xdut.xbit_7_1_qb)={vdd}
.ic v(xdut.xbit_7_2_q)=0 v(xdut.xbit_7_2_qb)={vdd}
.ic v(xdut.xbit_7_3_q)=0 v(xdut.xbit_7_3_qb)={vdd}
.ic v(xdut.xbit_7_4_q)=0 v(xdut.xbit_7_4_qb)={vdd}
.ic v(xdut.xbit_7_5_q)=0 v(xdut.xbit_7_5_qb)={vdd}
.ic v(xdut.xbit_7_6_q)=0 v(xdut.xbit_7_6_qb)={vdd}
.ic v(xdut.xbit_7_7_q)=0 v(xdut.xbit_7_7_qb)={vdd}
.control
set num_threads=1
tran 5p 2n
meas tran read_ns trig v(rwl0_in) val=0.9 rise=1 targ v(rbl1) val=0.9 fall=1
let read_ps = read_ns * 1e12
print read_ps
.endc
.end
