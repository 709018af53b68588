# ---------------------------------------------------------------------------
# chain_n2_reverse.yaml  the lines of chain_n2_case backwards, in block style
# ---------------------------------------------------------------------------

cell:      chain_n2_reverse
generator: chain
stages: 2
first:
  wn: 0.42
  wp: 0.84
load:
  rated_ff: 30
