# ---------------------------------------------------------------------------
# chain_n2_stray.yaml  a dummy nfet beside the chain
# ---------------------------------------------------------------------------

cell:      chain_n2_stray
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
