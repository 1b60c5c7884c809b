# Rows of the Herecov block.

namespace eval herecov {
  # The phases repeat up the block, PCK1 to PCK4 and again, so that every stage has a row of the
  # phase before it next to it, the wrap from PCK4 to PCK1 included.
  proc row_phase {row phases} {
    return [expr {$row % $phases + 1}]
  }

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

namespace eval herecov {
  # The instances that drive each logic instance's inputs and those that its outputs drive.
  # Supply and clock nets are special and left out, and so are ports.
  proc fanout {block} {
    set drivers [dict create]
    set loads [dict create]
    foreach inst [$block getInsts] {
      if {[[$inst getMaster] getName] in {pfal_tap pfal_fill}} {
        continue
      }
      set name [$inst getName]
      dict set drivers $name {}
      dict set loads $name {}
      foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net == "NULL" || [$net isSpecial]} {
          continue
        }
        foreach other [$net getITerms] {
          if {[$other getInst] == $inst} {
            continue
          }
          set other_name [[$other getInst] getName]
          if {[$iterm getIoType] == "INPUT" && [$other getIoType] == "OUTPUT"} {
            dict lappend drivers $name $other_name
          } elseif {[$iterm getIoType] == "OUTPUT" && [$other getIoType] == "INPUT"} {
            dict lappend loads $name $other_name
          }
        }
      }
    }
    return [list $drivers $loads]
  }

  # Stages from the data port, along the longest path
  proc latency {drivers name {seen {}}} {
    if {$name in $seen} {
      error "$name is in a loop"
    }
    set longest 0
    foreach driver [lsort -unique [dict get $drivers $name]] {
      set longest [expr {max($longest, [latency $drivers $driver [concat $seen $name]])}]
    }
    return [expr {$longest + 1}]
  }

  # The row of each logic instance. Each one goes into the row just below the instance it drives,
  # so that every rail crosses one row boundary, and a chain from D climbs a row a stage from the
  # lowest row. An instance that drives only ports sits as high as its longest path from D.
  # The block drives one input from each output, which makes the stages a set of trees.
  proc stage_rows {block rows} {
    lassign [fanout $block] drivers loads
    set found [dict create]
    set queue {}
    dict for {name driven} $loads {
      set driven [lsort -unique $driven]
      if {[llength $driven] > 1} {
        error "$name drives [join $driven {, }]; the rows need one load an output"
      }
      if {$driven == {}} {
        set depth [latency $drivers $name]
        dict set found $name $depth
        lappend queue $name
      }
    }
    while {$queue != {}} {
      set queue [lassign $queue name]
      foreach driver [lsort -unique [dict get $drivers $name]] {
        dict set found $driver [expr {[dict get $found $name] - 1}]
        lappend queue $driver
      }
    }
    set placed [dict create]
    dict for {name depth} $found {
      dict set placed $name [expr {($depth - 1) % $rows}]
    }
    return $placed
  }
}

namespace eval herecov {
  proc unique {names} {
    set found {}
    foreach name $names {
      if {$name ni $found} {
        lappend found $name
      }
    }
    return $found
  }

  # Global placement diverges in one-row regions, so we make the first placement here. Each tree of
  # stages gets a band of the rows to itself, with its root in the middle, and the drivers of each
  # instance stand side by side under it in the order of its pins. detailed_placement then moves
  # the cells onto sites.
  proc place_stages {block stage_rows margin_x margin_y core_width row_height site_width} {
    lassign [fanout $block] drivers loads
    set dbu [$block getDbUnitsPerMicron]
    set width [dict create]
    set roots {}
    dict for {name driven} $loads {
      dict set width $name [expr {[[[$block findInst $name] getMaster] getWidth] / double($dbu)}]
      if {$driven == {}} {
        lappend roots $name
      }
    }

    # tapcell has placed the taps already, so each cell starts clear of them
    set taps [dict create]
    foreach inst [$block getInsts] {
      if {[[$inst getMaster] getName] == "pfal_tap"} {
        lassign [$inst getOrigin] x y
        set row [expr {int(round(($y / double($dbu) - $margin_y) / $row_height))}]
        set x [expr {$x / double($dbu)}]
        dict lappend taps $row [list $x [expr {$x + [[$inst getMaster] getWidth] / double($dbu)}]]
      }
    }

    # levels of each tree, each the drivers of the one before in pin order
    set trees [dict create]
    foreach root [lsort $roots] {
      set levels [list [list $root]]
      while 1 {
        set next {}
        foreach name [lindex $levels end] {
          lappend next {*}[unique [dict get $drivers $name]]
        }
        if {$next == {}} {
          break
        }
        lappend levels $next
      }
      set band_width 0.0
      foreach level $levels {
        set sum 0.0
        foreach name $level {
          set sum [expr {$sum + [dict get $width $name]}]
        }
        if {$sum > $band_width} {
          set band_width $sum
          set widest [dict get $stage_rows [lindex $level 0]]
        }
      }
      dict set trees $root [list $levels $band_width $widest]
    }

    # The widest band goes first, each at the first place where its widest level meets no tap.
    set taken {}
    set order [lsort -real -decreasing -stride 2 -index {1 1} $trees]
    foreach {root tree} $order {
      lassign $tree levels band_width widest
      set blocked $taken
      if {[dict exists $taps $widest]} {
        lappend blocked {*}[dict get $taps $widest]
      }
      set band [expr {$margin_x}]
      set moved 1
      while {$moved} {
        set moved 0
        foreach span $blocked {
          lassign $span span_left span_right
          if {$band < $span_right - 1e-6 && $band + $band_width > $span_left + 1e-6} {
            set band [expr {$margin_x + ceil(($span_right - $margin_x) / $site_width - 1e-6) * $site_width}]
            set moved 1
          }
        }
      }
      if {$band + $band_width > $margin_x + $core_width} {
        error "the stages of $root find no room of $band_width um in a $core_width um row"
      }

      set centre [dict create $root [expr {$band + $band_width / 2}]]
      set right $band
      foreach level $levels {
        set cursor $band
        set previous {}
        foreach name $level {
          # each group of drivers starts where it is centred under its load
          set load [lindex [unique [dict get $loads $name]] 0]
          if {$name == $root} {
            set x [expr {[dict get $centre $name] - [dict get $width $name] / 2}]
          } elseif {$load != $previous} {
            set group 0.0
            foreach driver [unique [dict get $drivers $load]] {
              set group [expr {$group + [dict get $width $driver]}]
            }
            set x [expr {[dict get $centre $load] - $group / 2}]
          } else {
            set x $cursor
          }
          set previous $load
          set x [expr {max($x, $cursor)}]
          set x [expr {$margin_x + ceil(($x - $margin_x) / $site_width - 1e-6) * $site_width}]
          set row [dict get $stage_rows $name]
          if {[dict exists $taps $row]} {
            foreach tap [lsort -real -index 0 [dict get $taps $row]] {
              lassign $tap tap_left tap_right
              set before [expr {$tap_left - [dict get $width $name]}]
              if {$x < $tap_right - 1e-6 && $x + [dict get $width $name] > $tap_left + 1e-6} {
                set x [expr {$before >= $cursor && $x - $before < $tap_right - $x ? $before : $tap_right}]
              }
            }
          }
          set cursor [expr {$x + [dict get $width $name]}]
          set right [expr {max($right, $cursor)}]
          dict set centre $name [expr {$x + [dict get $width $name] / 2}]

          set inst [$block findInst $name]
          $inst setOrient R0
          $inst setLocation [expr {round($x * $dbu)}] [expr {round(($margin_y + $row * $row_height) * $dbu)}]
          $inst setPlacementStatus PLACED
        }
      }
      lappend taken [list $band [expr {max($right, $band + $band_width) + $site_width}]]
    }
  }
}
