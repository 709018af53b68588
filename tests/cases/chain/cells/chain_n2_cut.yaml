# ---------------------------------------------------------------------------
# chain_n2_cut.yaml  a netlist cut off before its .ends
# ---------------------------------------------------------------------------

cell:      chain_n2_cut
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
