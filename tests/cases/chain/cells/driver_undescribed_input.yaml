# ---------------------------------------------------------------------------
# driver_undescribed_input.yaml  an input inverter drawn and not described
# ---------------------------------------------------------------------------

cell:      driver_undescribed_input
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
pins:      {IN: DIN, OUT: WBL}
