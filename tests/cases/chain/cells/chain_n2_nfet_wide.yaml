# ---------------------------------------------------------------------------
# chain_n2_nfet_wide.yaml  nfet ratio 11 % above the pfet ratio
# ---------------------------------------------------------------------------

cell:      chain_n2_nfet_wide
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
