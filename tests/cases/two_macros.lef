# ---------------------------------------------------------------------------
# two_macros.lef  outline check LEF with two macros
# ---------------------------------------------------------------------------

VERSION 5.8 ;

MACRO tile
  CLASS CORE ;
  SIZE 1 BY 2 ;
END tile

MACRO tile_b
  CLASS CORE ;
  SIZE 1 BY 2 ;
END tile_b

END LIBRARY
