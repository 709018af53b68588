* hand.sp  on-resistance and RBL capacitance for the precharge time
* ---------------------------------------------------------------------------
* Run: ngspice -b study/precharge/hand.sp (tt, 27 C), from the project's
* root after signoff run signoff/sram.toml, whose extracted netlists it reads.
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
.include build/signoff/sram/netlists/precharge.spice
.include build/signoff/sram/netlists/column_16.spice

vdd vdd 0 1.8

* The extracted precharge fully on, PRE_N at 0, with its drain swept
vd   d   0 1.7
xon  d   0 vdd precharge

* RBL0 of the extracted column with the precharge off on it, word lines
* low: the charge that RBL takes over a slow ramp from 0 to 1.8 V
vrbl rbl 0 pwl(0 0 10n 1.8)
xoff rbl vdd vdd precharge
xcol 0 rbl
+    0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+    vdd 0 column_16

.control
tran 10p 10n
meas tran charge integ i(vrbl) from=0 to=10n
let c_rbl = -charge/1.8
set c_rbl = "$&c_rbl"

* R_on at VDS = -0.1 V and VGS = -VDD, and the time of the RC model from
* 0 V to 90 %
op
let r_on = 0.1/abs(i(vd))
let c_rbl_ff = $c_rbl*1e15
let rc_ns = r_on*$c_rbl*ln(10)*1e9
print r_on c_rbl_ff rc_ns

* The same charge through the DC current of the pfet at every RBL level
* from 0 to 90 %, which the RC model leaves out while the device is still
* saturated
dc vd 0 1.62 0.001
let steps = $c_rbl/abs(i(vd))
let quasi = integ(steps)*1e9
let quasi_ns = quasi[length(quasi)-1]
print quasi_ns
.endc
.end
