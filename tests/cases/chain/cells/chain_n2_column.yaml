# ---------------------------------------------------------------------------
# chain_n2_column.yaml  two stages into a net of a load cell
# ---------------------------------------------------------------------------

cell:      chain_n2_column
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {cell: column_lite, net: BL}
