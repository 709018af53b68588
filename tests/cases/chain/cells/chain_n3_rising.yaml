# ---------------------------------------------------------------------------
# chain_n3_rising.yaml  steps of 3.0 and then 3.5
# ---------------------------------------------------------------------------

cell:      chain_n3_rising
generator: chain
stages:    3
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
