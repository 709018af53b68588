# ---------------------------------------------------------------------------
# chain_n2_first_pfet_wide.yaml  first pfet 11 % wide, nfet 9 % narrow
# ---------------------------------------------------------------------------

cell:      chain_n2_first_pfet_wide
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
