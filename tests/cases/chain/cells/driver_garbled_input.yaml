# ---------------------------------------------------------------------------
# driver_garbled_input.yaml  input widths as a list
# ---------------------------------------------------------------------------

cell:      driver_garbled_input
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
input:     [0.42, 0.84]
pins:      {IN: DIN, OUT: WBL}
