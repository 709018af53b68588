# ---------------------------------------------------------------------------
# chain_n2_garbled.yaml  a width that is not a number
# ---------------------------------------------------------------------------

cell:      chain_n2_garbled
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
