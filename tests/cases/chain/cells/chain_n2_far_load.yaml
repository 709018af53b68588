# ---------------------------------------------------------------------------
# chain_n2_far_load.yaml  a load net that the load cell lacks
# ---------------------------------------------------------------------------

cell:      chain_n2_far_load
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {cell: column_lite, net: XBL}
