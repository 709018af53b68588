# ---------------------------------------------------------------------------
# chain_n2_first_nfet_narrow.yaml  first nfet 11 % narrow, pfet 9 % wide
# ---------------------------------------------------------------------------

cell:      chain_n2_first_nfet_narrow
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
