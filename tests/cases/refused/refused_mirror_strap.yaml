# ---------------------------------------------------------------------------
# refused_mirror_strap.yaml  strap stacked in y
# ---------------------------------------------------------------------------

cell:         refused_mirror_strap
generator:    mirror
tap_distance: 15

sample: user_strap
axis:   y
common: [B]
