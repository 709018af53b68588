# ---------------------------------------------------------------------------
# no_size.lef  outline check LEF without SIZE
# ---------------------------------------------------------------------------

VERSION 5.8 ;

MACRO tile
  CLASS CORE ;
  ORIGIN 0 0 ;
END tile

END LIBRARY
