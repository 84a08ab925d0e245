# ---------------------------------------------------------------------------
# flow/corner.tcl  routed logic's slack, power and cells at one corner
# ---------------------------------------------------------------------------
read_liberty $::env(NATIQ_LIBERTY)
read_db      $::env(NATIQ_ODB)
read_spef    $::env(NATIQ_SPEF)
set ::clock_tree_built 1
read_sdc     $::env(NATIQ_SDC)
report_parasitic_annotation

# ---------------------------------------------------------------- paths
set paths $::env(NATIQ_PATHS)
report_checks -path_delay max -group_path_count 10 -endpoint_path_count 1 -digits 3 -fields {slew cap fanout} > $paths.max.rpt
report_checks -path_delay min -group_path_count 10 -endpoint_path_count 1 -digits 3 -fields {slew cap fanout} > $paths.min.rpt
report_checks -path_delay max -group_path_count 2000 -endpoint_path_count 1 -format end -digits 3 > $paths.ends.rpt
check_setup -verbose > $paths.check.rpt

# ---------------------------------------------------------------- figures
puts "natiq setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "natiq hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "natiq setup_tns_ns [format %.3f [sta::time_sta_ui [sta::total_negative_slack_cmd max]]]"

# ---------------------------------------------------------------- cells
set block [ord::get_db_block]
set units [expr {double([$block getDefUnits])}]
set die [$block getDieArea]
puts "natiq die_um2 [format %.1f [expr {[$die dx] / $units * [$die dy] / $units}]]"

# decap cells are of class CORE too, but have no signal pin
proc kind {master} {
    set type [$master getType]
    if {$type ne "CORE"} { return $type }
    foreach term [$master getMTerms] {
        if {[$term getSigType] eq "SIGNAL"} { return CORE }
    }
    return CORE_DECAP
}

set count [dict create]
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set type [kind $master]
    dict incr count $type
    if {$type eq "CORE"} {
        set area [expr {$area + [$master getWidth] / $units * [$master getHeight] / $units}]
    }
}
dict for {type number} $count { puts "natiq instances $type $number" }
puts "natiq cell_area_um2 [format %.1f $area]"

# ---------------------------------------------------------------- power
# Vectorless, at OpenSTA's default input activity
report_power -digits 6
