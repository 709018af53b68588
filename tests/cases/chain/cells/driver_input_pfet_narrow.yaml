# ---------------------------------------------------------------------------
# driver_input_pfet_narrow.yaml  input nfet 9 % wide, pfet 11 % narrow
# ---------------------------------------------------------------------------

cell:      driver_input_pfet_narrow
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
input:     {wn: 0.42, wp: 0.84}
pins:      {IN: DIN, OUT: WBL}
