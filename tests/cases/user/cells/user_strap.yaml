# ---------------------------------------------------------------------------
# user_strap.yaml  p-tap strap beside an nfet decap
# ---------------------------------------------------------------------------

cell:         user_strap
generator:    strap
tap_distance: 15

strap: {type: ptap, length: 2.00, contact_pitch: 0.46}
decap: {type: nfet, w: 0.50, l: 0.40, fingers: 3, gate_contact: top}
