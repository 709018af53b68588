# ---------------------------------------------------------------------------
# chain_n2_two_loads.yaml  a rated load and a load cell at once
# ---------------------------------------------------------------------------

cell:      chain_n2_two_loads
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30, cell: column_lite, net: BL}
