# ---------------------------------------------------------------------------
# driver_case.yaml  input inverter of 0.50/1.00 and two stages at 3
# ---------------------------------------------------------------------------

cell:      driver_case
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
input:     {wn: 0.5, wp: 1.0}
pins:      {IN: DIN, OUT: WBL}
