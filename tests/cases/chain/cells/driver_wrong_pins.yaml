# ---------------------------------------------------------------------------
# driver_wrong_pins.yaml  pins that name a port the netlist lacks
# ---------------------------------------------------------------------------

cell:      driver_wrong_pins
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
input:     {wn: 0.42, wp: 0.84}
pins:      {IN: D, OUT: WBL}
