# ---------------------------------------------------------------------------
# chain_n2_inverted.yaml  f inverted, so stage 1 is 81 times the first inverter
# ---------------------------------------------------------------------------

cell:      chain_n2_inverted
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
