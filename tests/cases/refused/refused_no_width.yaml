# ---------------------------------------------------------------------------
# refused_no_width.yaml  device without its width
# ---------------------------------------------------------------------------

cell:         refused_no_width
generator:    mos
tap_distance: 15

device: {type: pfet, l: 0.15, fingers: 2, tap: true}
