# ---------------------------------------------------------------------------
# user_pair.yaml  pfet pair sharing its drain
# ---------------------------------------------------------------------------

cell:         user_pair
generator:    pair
tap_distance: 15

device: {type: pfet, w: 0.70, l: 0.25, fingers: 1, tap: true, shared: drain}
