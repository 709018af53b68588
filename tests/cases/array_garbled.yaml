# ---------------------------------------------------------------------------
# array_garbled.yaml  array description that is not YAML
# ---------------------------------------------------------------------------

cell:      array_3x5
generator: array
rows:      [3, 
columns:   {5
