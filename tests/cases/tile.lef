# ---------------------------------------------------------------------------
# tile.lef  outline check tile, 1 x 2 um
# ---------------------------------------------------------------------------

VERSION 5.8 ;

MACRO tile
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1 BY 2 ;
END tile

END LIBRARY
