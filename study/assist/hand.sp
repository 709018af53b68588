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
* PL with its source at VDDC for a 270 mV dip, its drain at DIV 80 mV
* above VSS and its body on VDD; PH2 at 50 mV across its four fingers
vs  s  0 1.53
vdiv div 0 0.08
vb  b  0 1.8
xpl div 0 s b sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
vh  h  0 1.8
vsd dp 0 1.75
xp1 dp 0 h h sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
xp2 dp 0 h h sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
xp3 dp 0 h h sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
xp4 dp 0 h h sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
.control
set num_threads=1
op
print -i(vs) i(vsd)
let r = 0.05/i(vsd)
print r
.endc
.end
