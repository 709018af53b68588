# ---------------------------------------------------------------------------
# chain_n2_unread.yaml  a resistor, which the check cannot read
# ---------------------------------------------------------------------------

cell:      chain_n2_unread
generator: chain
stages:    2
first:     {wn: 0.42, wp: 0.84}
load:      {rated_ff: 30}
