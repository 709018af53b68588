* hand.sp  device currents for the hand calculation of the dip
* ---------------------------------------------------------------------------
* Run: ngspice -b study/assist/hand.sp (tt, 27 C)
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
.option seed=1 
.temp 27
.param vdd=1.8
vd  d  0 1.6
vg  g  0 1.8
xnd d g 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=3.0
xnd2 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=3.0
vs  s  0 1.8
vsd dp 0 1.75
xp1 dp 0 s s sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
xp2 dp 0 s s sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
xp3 dp 0 s s sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
xp4 dp 0 s s sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
.control
set num_threads=1
op
print -i(vd) i(vsd)
let r = 0.05/i(vsd)
print r
.endc
.end
