# ---------------------------------------------------------------------------
# chain_n2_pfet_wide.yaml  pfet ratio 11 % above the nfet ratio
# ---------------------------------------------------------------------------

cell:      chain_n2_pfet_wide
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
