# ---------------------------------------------------------------------------
# user_pfet.yaml  pfet of a user's own folder
# ---------------------------------------------------------------------------

cell:         user_pfet
generator:    mos
tap_distance: 15

device: {type: pfet, w: 0.84, l: 0.18, fingers: 2, tap: true}
