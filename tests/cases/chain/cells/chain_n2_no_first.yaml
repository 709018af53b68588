# ---------------------------------------------------------------------------
# chain_n2_no_first.yaml  a chain without its first widths
# ---------------------------------------------------------------------------

cell:      chain_n2_no_first
generator: chain
stages:    2
load:      {rated_ff: 30}
