# ---------------------------------------------------------------------------
# refused_no_tap.yaml  block whose device has no body tap
# ---------------------------------------------------------------------------

cell:         refused_no_tap
generator:    mos
tap_distance: 15

device: {type: nfet, w: 0.84, l: 0.15, fingers: 2, tap: false}
