# ---------------------------------------------------------------------------
# chain_n2_flat_swapped.yaml  both stages at the least width, pfet narrower than nfet
# ---------------------------------------------------------------------------

cell:      chain_n2_flat_swapped
generator: chain
stages:    2
first:     {wn: 0.84, wp: 0.42}
load:      {rated_ff: 30}
