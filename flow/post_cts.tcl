# ---------------------------------------------------------------------------
# post_cts.tcl : timing repair on the built clock tree
# ---------------------------------------------------------------------------
# The SDC is read again so that the port budgets count the propagated tree.
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)

# TM reaches the clock gates' GATE with 0.2 ns to spare before the CLKB edge, which the gates' own
# setup time nearly uses up, so TM drives the gates straight from its pin without a port buffer.
set tm_net [get_nets tm]
foreach pin [get_pins -quiet -of_objects $tm_net -filter "direction == input"] {
    set cell [get_cells -of_objects $pin]
    if {[get_property [get_lib_cells -of_objects $cell] is_buffer]} {
        remove_buffers $cell
    }
}
estimate_parasitics -placement

# ---------------------------------------------------------------------------
# Setup
# ---------------------------------------------------------------------------
# The stock repairs must leave the pin delay cells alone, which are chosen after them. They would
# try to buffer a port net whose only load is a delay cell, and fail on it.
set_dont_touch [get_nets -of_objects [get_cells pin_delay*]]

# The platform keeps repairs to a cell's own footprint, which leaves the weak fanout buffers on
# the address-to-word paths as placement made them. Setup is repaired here with any size.
set ::env(MATCH_CELL_FOOTPRINT) 0
repair_timing_helper -setup
set ::env(MATCH_CELL_FOOTPRINT) 1
detailed_placement
estimate_parasitics -placement

# ---------------------------------------------------------------------------
# Hold
# ---------------------------------------------------------------------------
set_dont_use [get_lib_cells sg13g2_dlygate*]
repair_timing_helper -hold -allow_setup_violations

# ---------------------------------------------------------------------------
# Pin delay choice
# ---------------------------------------------------------------------------
# Every pin path holds one delay cell of its own. It is chosen to give the register the largest
# worst slack of setup and hold over both corners, because the window at the slow corner is
# narrower than the stock repair's steps. The candidates share one footprint, so that a swap never
# makes legalization move a cell off its window.
set delay_masters {sg13g2_buf_4 sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1}

# Only the nets of the cell are estimated again after a swap.
proc pin_slack {pin cell} {
    foreach net [get_nets -of_objects $cell] {
        est::estimate_parasitic_net $net
    }
    return [expr {min([get_property $pin slack_max], [get_property $pin slack_min])}]
}

foreach cell [get_cells pin_delay*.delay] {
    set name  [get_full_name $cell]
    set loads [get_pins -of_objects [get_nets -of_objects [get_pins $name/X]] \
                   -filter "direction == input"]
    if {[llength $loads] != 1} {
        error "$name drives [llength $loads] pins, not its register alone"
    }
    set endpoint [lindex $loads 0]

    unset_dont_touch $cell
    set best_slack -1e30
    foreach master $delay_masters {
        replace_cell $cell $master
        set slack [pin_slack $endpoint $cell]
        if {$slack > $best_slack} {
            set best_slack $slack
            set best $master
        }
    }
    replace_cell $cell $best
    pin_slack $endpoint $cell
    set_dont_touch $cell
    puts [format "pin delay %-22s %-22s slack %.3f" $name $best $best_slack]
}

detailed_placement
check_placement -verbose
estimate_parasitics -placement
report_worst_slack -min
report_worst_slack -max
