# ---------------------------------------------------------------------------
# chain_n3_falling.yaml  steps of 3.5 and then 3.0
# ---------------------------------------------------------------------------

cell:      chain_n3_falling
generator: chain
stages:    3
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
