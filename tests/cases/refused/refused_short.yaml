# ---------------------------------------------------------------------------
# refused_short.yaml  length one grid step below the least modelled
# ---------------------------------------------------------------------------

cell:         refused_short
generator:    pair
tap_distance: 15

device: {type: pfet, w: 0.84, l: 0.145, fingers: 2, tap: true}
