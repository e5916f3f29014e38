# ==============================================================================
# timing.tcl : routed align timed at one Liberty corner
# ==============================================================================
# ALIGN_LIB, ALIGN_ODB, ALIGN_SPEF and ALIGN_SDC name the inputs, ALIGN_REPORTS the report
# folder. Figures are printed as "figure NAME VALUE".

proc figure {name value} {
  puts "figure $name $value"
}

# ------------------------------------------------------------------------------
# Design, constraints and parasitics
# ------------------------------------------------------------------------------
read_liberty $::env(ALIGN_LIB)
read_db $::env(ALIGN_ODB)
read_sdc $::env(ALIGN_SDC)
set_propagated_clock [all_clocks]

# The flow extracts one nominal SPEF, which serves both Liberty corners.
read_spef $::env(ALIGN_SPEF)

# ------------------------------------------------------------------------------
# Constraint coverage
# ------------------------------------------------------------------------------
# check_setup returns 1 when it finds nothing, and its warnings go to the report.
figure check_setup_clean [check_setup -verbose > $::env(ALIGN_REPORTS)/check_setup.rpt]

# ------------------------------------------------------------------------------
# Worst slack of every check
# ------------------------------------------------------------------------------
figure recovery_checks_enabled $::sta_recovery_removal_checks_enabled
figure setup_slack [sta::worst_slack -max]
figure hold_slack [sta::worst_slack -min]

foreach {side name} {max recovery min removal} {
  foreach end [find_timing_paths -path_group asynchronous -path_delay $side -group_path_count 1] {
    if {[$end check_role] eq $name} {
      figure ${name}_slack [sta::time_sta_ui [$end slack]]
    }
  }
}

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------
set paths $::env(ALIGN_REPORTS)/paths.rpt
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4 > $paths
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4 >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths

# ------------------------------------------------------------------------------
# Cells and area, fill and taps left out
# ------------------------------------------------------------------------------
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
figure cells $cells
figure area_um2 $area
figure die_area_um2 [expr {double([$die dx]) * [$die dy] / $micron / $micron}]
