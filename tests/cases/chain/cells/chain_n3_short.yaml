# ---------------------------------------------------------------------------
# chain_n3_short.yaml  two stages drawn where three are described
# ---------------------------------------------------------------------------

cell:      chain_n3_short
generator: chain
stages:    3
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
