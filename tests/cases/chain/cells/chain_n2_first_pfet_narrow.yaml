# ---------------------------------------------------------------------------
# chain_n2_first_pfet_narrow.yaml  first pfet 11 % narrow, nfet 9 % wide
# ---------------------------------------------------------------------------

cell:      chain_n2_first_pfet_narrow
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
