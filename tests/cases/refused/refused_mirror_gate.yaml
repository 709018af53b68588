# ---------------------------------------------------------------------------
# refused_mirror_gate.yaml  ring stacked in y with a gate that no metal joins
# ---------------------------------------------------------------------------

cell:         refused_mirror_gate
generator:    mirror
tap_distance: 15

sample: user_ring
axis:   y
common: [B, G]
