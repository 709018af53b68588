# ---------------------------------------------------------------------------
# refused_generator.yaml  generator that the library does not have
# ---------------------------------------------------------------------------

cell:         refused_generator
generator:    nokit
tap_distance: 15

device: {type: nfet, w: 0.84, l: 0.15, tap: true}
