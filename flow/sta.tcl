# ---------------------------------------------------------------------------
# sta.tcl : routed trim logic timed at one Liberty corner
# ---------------------------------------------------------------------------
read_liberty $::env(TRIM_LIBERTY)
read_db      $::env(TRIM_ODB)

# The SDC goes ahead of the parasitics, because a load set after read_spef is timed wrongly.
set ::clock_tree_built 1
read_sdc     $::env(TRIM_SDC)
read_spef    $::env(TRIM_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set report [open $::env(TRIM_REPORT) w]
puts $report "corner $::env(TRIM_CORNER)"

# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
puts $report [format "setup_slack_ns %.4f" [worst_slack -max]]
puts $report [format "hold_slack_ns %.4f"  [worst_slack -min]]

# Trim word, counted from the rising CLKB edge at the pin
set word_path [find_timing_paths -path_delay max -to [get_ports {word[*] select}]]
puts $report [format "word_delay_ns %.4f" [expr {[$word_path data_arrival_time] * 1e9}]]

# ---------------------------------------------------------------------------
# Clock-gate loads
# ---------------------------------------------------------------------------
proc report_gclk_load {report gate prefix} {
    set pin [get_pins -quiet $gate/GCLK]
    if {$pin eq ""} {
        error "no clock gate $gate"
    }
    set net   [sta::find_net [get_full_name [get_nets -of_objects $pin]]]
    set scene [sta::cmd_scene]
    puts $report [format "${prefix}_pin_ff %.3f"  [expr {[$net pin_capacitance  $scene max] * 1e15}]]
    puts $report [format "${prefix}_wire_ff %.3f" [expr {[$net wire_capacitance $scene max] * 1e15}]]
}

report_gclk_load $report clock_gate gclk
foreach index {0 1 2 3} {
    report_gclk_load $report pin_clock_gate_$index pin_gclk_$index
}

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
set block [ord::get_db_block]
set cells 0
set area  0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
puts $report "cells $cells"
puts $report [format "area_um2 %.1f" [expr {$area / double([$block getDbUnitsPerMicron]) ** 2}]]

set drc [$block findMarkerCategory DRC]
if {$drc ne "NULL"} {
    puts $report "drc_markers [$drc getMarkerCount]"
}
puts $report "antenna_nets [check_antennas]"

report_check_types -max_slew -max_capacitance -max_fanout -violators
close $report
