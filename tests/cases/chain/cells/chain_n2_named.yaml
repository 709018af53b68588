# ---------------------------------------------------------------------------
# chain_n2_named.yaml  chain_n2_case with its ports named RBL and DOUT
# ---------------------------------------------------------------------------

cell:      chain_n2_named
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
pins:      {IN: RBL, OUT: DOUT}
