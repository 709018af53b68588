# ---------------------------------------------------------------------------
# chain_n2_gone_load.yaml  a load cell with no netlist
# ---------------------------------------------------------------------------

cell:      chain_n2_gone_load
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {cell: column_gone, net: BL}
