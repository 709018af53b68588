# ---------------------------------------------------------------------------
# chain_n2_nfet_close.yaml  nfet ratio 9 % above the pfet ratio
# ---------------------------------------------------------------------------

cell:      chain_n2_nfet_close
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
