# ---------------------------------------------------------------------------
# chain_n1.yaml  one inverter
# ---------------------------------------------------------------------------

cell:      chain_n1
generator: chain
stages:    1
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
