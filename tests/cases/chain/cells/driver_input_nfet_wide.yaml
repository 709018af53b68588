# ---------------------------------------------------------------------------
# driver_input_nfet_wide.yaml  input nfet 11 % wide, pfet 9 % narrow
# ---------------------------------------------------------------------------

cell:      driver_input_nfet_wide
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
input:     {wn: 0.42, wp: 0.84}
pins:      {IN: DIN, OUT: WBL}
