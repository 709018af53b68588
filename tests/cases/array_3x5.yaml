# ---------------------------------------------------------------------------
# array_3x5.yaml  three words of five bits, for the Verilog tests
# ---------------------------------------------------------------------------

cell:         array_3x5
generator:    array
row:          false
tile:         bitcell_asym6t
strap:        strap_bitcell
tap_distance: 15

# Words, each on its own write and read word line
rows:         3
# Bits, each on its own write and read bitline
columns:      5

ring:         {type: ptap, width: 0.36, contact_pitch: 0.46}
