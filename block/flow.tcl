# Place and route the Herecov block in R0 rows, two rows to a PCK phase.
#
#   openroad -exit -no_init block/flow.tcl
#
# BLOCK_NETLIST names the structural netlist, BLOCK_LEF the folder of the cell LEFs and BLOCK_OUT
# the output folder.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root block power.tcl]
source [file join $root block rows.tcl]

set netlist $::env(BLOCK_NETLIST)
set lef $::env(BLOCK_LEF)
set out $::env(BLOCK_OUT)
set design herecov_block
set cells {pfal_tap pfal_fill pfal_buf pfal_xor2 pfal_maj3 dcdb_xor2}

# rows and regions
set phases 4
set rows_per_phase 2
set row_height 4.20
set site_width 0.48
set utilisation 0.50
set margin_x 4.80
set margin_y 4.20

# Every device must lie within 20 um of a tie in its own row (LU.a, LU.b). tapcell puts taps
# this far apart in alternate rows, and pfal_tap as an endcap closes both row ends.
set tap_distance 18

# getconf counts the cores, where nproc would answer OMP_NUM_THREADS.
set_thread_count [exec getconf _NPROCESSORS_ONLN]

# Each step prints the seconds since the start, from which block/report.py takes the step times.
set started [clock milliseconds]

proc step {name} {
  set elapsed [expr {([clock milliseconds] - $::started) / 1000.0}]
  puts [format "=== block: %s at %.1f s" $name $elapsed]
}

proc fail {message} {
  puts stderr "block: $message"
  exit 1
}

# technology and cells
step "read"
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef [file join $lef herecov_site.lef]
foreach cell $cells {
  read_lef [file join $lef $cell.lef]
}
read_verilog $netlist
link_design $design
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$block getDbUnitsPerMicron]

# phase of each instance, from the net on its PCK pin
proc phase_of {inst} {
  set iterm [$inst findITerm PCK]
  if {$iterm == "NULL" || [$iterm getNet] == "NULL"} {
    fail "[$inst getName] has no PCK connection"
  }
  set name [[$iterm getNet] getName]
  if {![regexp {^PCK([1-4])$} $name -> phase]} {
    fail "[$inst getName] has PCK on $name, not on PCK1 to PCK4"
  }
  return $phase
}

set width_of [dict create]
for {set phase 1} {$phase <= $phases} {incr phase} {
  dict set width_of $phase 0.0
}
foreach inst [$block getInsts] {
  set phase [phase_of $inst]
  set width [expr {[[$inst getMaster] getWidth] / double($dbu)}]
  dict set width_of $phase [expr {[dict get $width_of $phase] + $width}]
}

# floorplan
step "floorplan"
set widest 0.0
dict for {phase width} $width_of {
  set widest [expr {max($widest, $width / $rows_per_phase)}]
}
set sites [expr {int(ceil($widest / $utilisation / $site_width))}]
set core_width [expr {$sites * $site_width}]
set rows [expr {$phases * $rows_per_phase}]
set core_height [expr {$rows * $row_height}]
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]
initialize_floorplan -site herecov_site \
  -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# Rows are never flipped: the PCK rail and n-well of one row face the VSS rail of the next.
set site [[lindex [$block getRows] 0] getSite]
foreach row [$block getRows] {
  odb::dbRow_destroy $row
}
for {set index 0} {$index < $rows} {incr index} {
  set x [expr {round($margin_x * $dbu)}]
  set y [expr {round(($margin_y + $index * $row_height) * $dbu)}]
  odb::dbRow_create $block ROW_$index $site $x $y R0 HORIZONTAL $sites [expr {round($site_width * $dbu)}]
}

# Tracks sit on the template's pin tracks, y = 0.21 + 0.42 k and x = 0.24 + 0.48 k from the die
# origin, which the core margins keep whole numbers of tracks from the rows.
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42

# one voltage domain per phase over its rows
for {set phase 1} {$phase <= $phases} {incr phase} {
  set y0 [expr {$margin_y + ($phase - 1) * $rows_per_phase * $row_height}]
  set y1 [expr {$y0 + $rows_per_phase * $row_height}]
  create_voltage_domain PHASE$phase -area [list $margin_x $y0 [expr {$margin_x + $core_width}] $y1]
}
foreach inst [$block getInsts] {
  [$block findGroup PHASE[phase_of $inst]] addInst $inst
}

# supply nets
foreach name {PCK1 PCK2 PCK3 PCK4 VDC VSS} {
  set net [$block findNet $name]
  if {$net == "NULL"} {
    fail "the netlist has no net $name"
  }
  $net setSpecial
  $net setSigType [expr {$name == "VSS" ? "GROUND" : "POWER"}]
}

# Draw the straps before the signal pins, so that the supply ports keep their pins on the straps.
step "power"
herecov::straps $block $margin_x $margin_y $core_width $row_height $rows $rows_per_phase $die_height

# taps
step "taps"
tapcell -distance $tap_distance -tapcell_master pfal_tap -endcap_master pfal_tap

# signal pins on the left and right edges, clear of the straps on the top edge
step "pins"
place_pins -hor_layers Metal3 -ver_layers Metal4 -exclude top:* -exclude bottom:*

# placement
step "place"
# Stop global placement at 20% overflow and let detailed placement legalise the rest. With the
# drawer's cells, PHASE3 stalled at 11% overflow and RePlAce diverged (GPL-0305) on the way to the
# default 10%.
global_placement -skip_initial_place -density $utilisation -overflow 0.2
detailed_placement
filler_placement pfal_fill
check_placement -verbose

set flipped [herecov::flipped $block]
if {$flipped != ""} {
  fail [join $flipped "\n"]
}

# Taps and fillers come without connections. Give them their row's phase.
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if {$master ni {pfal_tap pfal_fill}} {
    continue
  }
  set y [lindex [$inst getOrigin] 1]
  set row [expr {int(round(($y / double($dbu) - $margin_y) / $row_height))}]
  set phase [expr {$row / $rows_per_phase + 1}]
  foreach {pin net} [list PCK PCK$phase VSS VSS VDC VDC] {
    [$inst findITerm $pin] connect [$block findNet $net]
  }
}

# routing
step "route"
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route \
  -output_drc [file join $out 5_route_drc.rpt] -or_seed 1 -verbose 1
set violations [detailed_route_num_drvs]
if {$violations != 0} {
  fail "detailed routing left $violations violations"
}

# outputs
step "write"
write_def [file join $out 6_final.def]
write_db [file join $out 6_final.odb]
write_verilog -include_pwr_gnd [file join $out 6_final.v]
step "done"
