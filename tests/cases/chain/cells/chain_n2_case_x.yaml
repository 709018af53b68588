# ---------------------------------------------------------------------------
# chain_n2_case_x.yaml  chain_n2_case beside its mirror image
# ---------------------------------------------------------------------------

cell:      chain_n2_case_x
generator: mirror
sample:    chain_n2_case
axis:      x
