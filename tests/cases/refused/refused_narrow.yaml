# ---------------------------------------------------------------------------
# refused_narrow.yaml  width one grid step below the least modelled
# ---------------------------------------------------------------------------

cell:         refused_narrow
generator:    mos
tap_distance: 15

device: {type: nfet, w: 0.415, l: 0.15, tap: true}
