* hand.sp  threshold of the read amplifier's first stage alone
* ---------------------------------------------------------------------------
* Run: ngspice -b study/read_amp/hand.sp (tt, 1.8 V, 27 C)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vdd vdd 0 1.8
vin in 0 0
xn1 out1 in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 out1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
* on currents: drains at the opposite rail, gates fully on
vdn dn 0 1.8
vdp dp 0 0
xn2 dn vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=3
xp2 dp 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.15 m=3
xn1on dn vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1on dp 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.control
dc vin 0 1.8 0.0005
meas dc vin_half find v(in) when v(out1)=0.9
let diff = v(out1) - v(in)
meas dc vm find v(in) when diff=0
let gain = deriv(v(out1))
meas dc gain_peak min gain
op
print @m.xn2.msky130_fd_pr__nfet_01v8[id] @m.xp2.msky130_fd_pr__pfet_01v8[id]
print @m.xn1on.msky130_fd_pr__nfet_01v8[id] @m.xp1on.msky130_fd_pr__pfet_01v8[id]
print i(vdn) i(vdp)
.endc
.end
