# ---------------------------------------------------------------------------
# garbled.yaml  bitcell description that is not YAML
# ---------------------------------------------------------------------------

cell: bitcell_asym6t
generator: bitcell
devices:
  PU1: {type: pfet, w: 0.42, l: 0.15
  PD1: [nfet, : 0.42
