# ---------------------------------------------------------------------------
# chain_n2_missing.yaml  a chain with no extracted netlist
# ---------------------------------------------------------------------------

cell:      chain_n2_missing
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
