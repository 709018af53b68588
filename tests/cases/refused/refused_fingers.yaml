# ---------------------------------------------------------------------------
# refused_fingers.yaml  negative finger count
# ---------------------------------------------------------------------------

cell:         refused_fingers
generator:    mos
tap_distance: 15

device: {type: nfet, w: 0.84, l: 0.15, fingers: -2, tap: true}
