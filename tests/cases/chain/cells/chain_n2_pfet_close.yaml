# ---------------------------------------------------------------------------
# chain_n2_pfet_close.yaml  pfet ratio 9 % above the nfet ratio
# ---------------------------------------------------------------------------

cell:      chain_n2_pfet_close
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
