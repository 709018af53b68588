# ---------------------------------------------------------------------------
# driver_garbled_pins.yaml  IN renamed to a supply
# ---------------------------------------------------------------------------

cell:      driver_garbled_pins
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
pins:      {IN: VDD, OUT: WBL}
