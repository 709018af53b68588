# ---------------------------------------------------------------------------
# limits.toml  area row of the small test tile
# ---------------------------------------------------------------------------

[[spec]]
name   = "tile_area"
figure = "tile.area_um2"
max    = 2.0
unit   = "um2"
