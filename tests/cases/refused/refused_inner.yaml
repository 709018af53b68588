# ---------------------------------------------------------------------------
# refused_inner.yaml  ring one grid step lower than its device
# ---------------------------------------------------------------------------

cell:         refused_inner
generator:    ring
tap_distance: 15

# The device is 1.36 x 1.59 um: a 0.13 um poly end cap below, 1.00 um of
# diffusion, and 0.19 + 0.17 + 0.10 um to the top of the gate contact's npc
ring:   {type: ptap, inner: [2.00, 1.585], width: 0.36, contact_pitch: 0.46}
device: {type: nfet, w: 1.00, l: 0.15, fingers: 2, gate_contact: top}
