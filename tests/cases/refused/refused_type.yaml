# ---------------------------------------------------------------------------
# refused_type.yaml  device type that the kit does not have
# ---------------------------------------------------------------------------

cell:         refused_type
generator:    mos
tap_distance: 15

device: {type: nokit_fet, w: 0.84, l: 0.15, tap: true}
