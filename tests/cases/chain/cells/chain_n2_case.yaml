# ---------------------------------------------------------------------------
# chain_n2_case.yaml  two stages drawn at a ratio of 3
# ---------------------------------------------------------------------------

cell:      chain_n2_case
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
