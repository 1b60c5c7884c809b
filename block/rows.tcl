# Row checks of the Herecov block.

namespace eval herecov {
  # Rows are never flipped, so that the PCK rail and n-well of one row face the VSS rail of the
  # next, and no cell stands upside down in them. A cell mirrored left to right is fine.
  proc flipped {block} {
    set found {}
    foreach row [$block getRows] {
      if {[$row getOrient] != "R0"} {
        lappend found "row [$row getName] is [$row getOrient], not R0"
      }
    }
    foreach inst [$block getInsts] {
      if {[$inst getOrient] ni {R0 MY}} {
        lappend found "[$inst getName] is placed [$inst getOrient] in an R0 row"
      }
    }
    return $found
  }
}
