# ---------------------------------------------------------------------------
# chain_n2_named_garbled.yaml  pins as a list, not a mapping
# ---------------------------------------------------------------------------

cell:      chain_n2_named_garbled
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
pins:      [RBL, DOUT]
