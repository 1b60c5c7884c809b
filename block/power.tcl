# Power straps of the Herecov block.
#
# The cell rails lie 0.09 um inside the cell edge and adjacent row pairs run on different PCK
# phases, so the row-edge followpins of the usual grid do not fit. Instead each supply net gets a
# vertical Metal4 strap near each end of the rows, from the lowest row to the upper die edge,
# where it is the net's block pin. A strap drops a via stack only onto the rails of its own net:
# VSS onto every VSS rail, VDC onto every VDC rail, and PCKk onto the PCK rails of phase k.
# doc/block.rst draws one crossing.

namespace eval herecov {
  variable nets {VSS VDC PCK1 PCK2 PCK3 PCK4}
  variable strap_width 0.44
  variable strap_pitch 0.96
  variable pin_length 0.50

  # Via stack centres in the cell, on the rails of herecov/cells/template.py. The VSS stack sits
  # 15 nm under the rail's centre, so that the 0.21 um tall Metal2 pad of its Via2 keeps Mn.b
  # from the VDC rail and its Via1 pad still ends on the rail's lower edge.
  variable vss_rail 0.195
  variable vdc_rail 0.62
  variable pck_rail 3.99

  proc dbu {block value} {
    return [expr {round($value * [$block getDbUnitsPerMicron])}]
  }

  proc via {swire name x y} {
    set block [[$swire getNet] getBlock]
    set tech [[ord::get_db] getTech]
    set via [$tech findVia $name]
    if {$via == "NULL"} {
      error "the technology LEF has no via $name"
    }
    odb::dbSBox_create $swire $via [dbu $block $x] [dbu $block $y] STRIPE
  }

  # Via1 on a Metal1 rail up to Metal4, each with a pad long enough for the minimum area
  proc stack_from_metal1 {swire x y} {
    via $swire Via1_XX_s $x $y
    via $swire Via2_XX_s $x $y
    via $swire Via3_XY_s $x $y
  }

  proc stack_from_metal2 {swire x y} {
    via $swire Via2_XX_s $x $y
    via $swire Via3_XY_s $x $y
  }

  proc straps {block margin_x margin_y core_width row_height rows phases die_height} {
    variable nets
    variable strap_width
    variable strap_pitch
    variable pin_length
    variable vss_rail
    variable vdc_rail
    variable pck_rail
    set tech [[ord::get_db] getTech]
    set metal4 [$tech findLayer Metal4]

    # one group of six straps over the first sites of the rows, one over the last
    set first [expr {$margin_x + 0.24}]
    set last [expr {$margin_x + $core_width - 0.24 - ([llength $nets] - 1) * $strap_pitch}]
    set bottom [expr {$margin_y + $vss_rail - 0.36}]

    set index 0
    foreach name $nets {
      set net [$block findNet $name]
      set swire [odb::dbSWire_create $net ROUTED]
      foreach start [list $first $last] {
        set x [expr {$start + $index * $strap_pitch}]
        set x0 [dbu $block [expr {$x - $strap_width / 2}]]
        set x1 [dbu $block [expr {$x + $strap_width / 2}]]
        odb::dbSBox_create $swire $metal4 $x0 [dbu $block $bottom] $x1 [dbu $block $die_height] STRIPE

        for {set row 0} {$row < $rows} {incr row} {
          set y [expr {$margin_y + $row * $row_height}]
          set phase [row_phase $row $phases]
          switch -glob $name {
            VSS { stack_from_metal1 $swire $x [expr {$y + $vss_rail}] }
            VDC { stack_from_metal2 $swire $x [expr {$y + $vdc_rail}] }
            PCK* {
              if {$name == "PCK$phase"} {
                stack_from_metal1 $swire $x [expr {$y + $pck_rail}]
              }
            }
          }
        }

        # block pin at the upper die edge
        set bterm [$block findBTerm $name]
        if {$bterm == "NULL"} {
          set bterm [odb::dbBTerm_create $net $name]
        }
        $bterm setSigType [$net getSigType]
        $bterm setIoType INOUT
        set pin [odb::dbBPin_create $bterm]
        odb::dbBox_create $pin $metal4 $x0 [dbu $block [expr {$die_height - $pin_length}]] $x1 [dbu $block $die_height]
        $pin setPlacementStatus FIRM
      }
      incr index
    }
  }
}
