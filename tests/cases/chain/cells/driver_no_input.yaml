# ---------------------------------------------------------------------------
# driver_no_input.yaml  an input inverter described and not drawn
# ---------------------------------------------------------------------------

cell:      driver_no_input
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
input:     {wn: 0.42, wp: 0.84}
pins:      {IN: DIN, OUT: WBL}
