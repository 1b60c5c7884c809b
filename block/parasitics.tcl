# Extract the wiring of the routed block with OpenRCX into a SPEF file.
#
#   openroad -exit -no_init block/parasitics.tcl
#
# BLOCK_ODB names the routed database and BLOCK_SPEF the file to write.

proc fail {message} {
  puts stderr "parasitics: $message"
  exit 1
}

foreach name {FLOW_HOME BLOCK_ODB BLOCK_SPEF} {
  if {![info exists ::env($name)]} {
    fail "$name is not set"
  }
}

# The platform's config.mk names these rules as its RCX_RULES.
set rules [file join $::env(FLOW_HOME) platforms ihp-sg13g2 rcx_patterns.rules]
foreach path [list $::env(BLOCK_ODB) $rules] {
  if {![file isfile $path]} {
    fail "no $path"
  }
}

read_db $::env(BLOCK_ODB)
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $rules
write_spef $::env(BLOCK_SPEF)
