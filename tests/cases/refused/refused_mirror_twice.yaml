# ---------------------------------------------------------------------------
# refused_mirror_twice.yaml  mirror of a mirror
# ---------------------------------------------------------------------------

cell:         refused_mirror_twice
generator:    mirror
tap_distance: 15

sample: user_ring_y
axis:   x
