# ---------------------------------------------------------------------------
# user_ring.yaml  guarded nfet of a user's own folder
# ---------------------------------------------------------------------------

cell:         user_ring
generator:    ring
tap_distance: 15

ring:   {type: ptap, inner: [2.00, 2.00], width: 0.36, contact_pitch: 0.46}
device: {type: nfet, w: 1.00, l: 0.15, fingers: 2, gate_contact: top}
