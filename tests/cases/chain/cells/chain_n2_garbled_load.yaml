# ---------------------------------------------------------------------------
# chain_n2_garbled_load.yaml  a load cell whose netlist is garbled
# ---------------------------------------------------------------------------

cell:      chain_n2_garbled_load
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {cell: chain_n2_garbled, net: OUT}
