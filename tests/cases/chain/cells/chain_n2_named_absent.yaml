# ---------------------------------------------------------------------------
# chain_n2_named_absent.yaml  ports named that the netlist does not have
# ---------------------------------------------------------------------------

cell:      chain_n2_named_absent
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
pins:      {IN: RBL, OUT: DOUT}
