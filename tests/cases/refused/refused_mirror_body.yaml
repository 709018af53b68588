# ---------------------------------------------------------------------------
# refused_mirror_body.yaml  pfet stacked in y without a common body
# ---------------------------------------------------------------------------

cell:         refused_mirror_body
generator:    mirror
tap_distance: 15

sample: user_pfet
axis:   y
