# ---------------------------------------------------------------------------
# chain_n2_first_nfet_wide.yaml  first nfet 11 % wide, pfet 9 % narrow
# ---------------------------------------------------------------------------

cell:      chain_n2_first_nfet_wide
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
