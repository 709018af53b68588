# ---------------------------------------------------------------------------
# chain_n2_flat.yaml  both stages at the least width
# ---------------------------------------------------------------------------

cell:      chain_n2_flat
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
