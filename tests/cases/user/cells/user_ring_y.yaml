# ---------------------------------------------------------------------------
# user_ring_y.yaml  user_ring above its mirror image in y
# ---------------------------------------------------------------------------

cell:         user_ring_y
generator:    mirror
tap_distance: 15

sample: user_ring
axis:   y
common: [B]
