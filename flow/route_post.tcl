# ---------------------------------------------------------------------------
# route_post.tcl : stepped detailed route and antenna repair
# ---------------------------------------------------------------------------
# The stock schedule follows the first iteration with two more that rip up and reroute every
# net, and these take half the routing time while leaving hundreds of markers. Here the first
# iteration is followed straight by the stock marker-driven iterations, until no marker is left.
set shape_cost  8
set marker_cost 32
set drc_limit   24

# Arguments of one step, in order: clip size, offset, maze iterations, DRC cost, marker cost,
# fixed-shape cost, marker decay, rip-up mode (1 all nets, 0 nets at markers), follow guides.
drt::step_dr 7 0 3 $shape_cost 0 $shape_cost 0.95 1 1
set markers [drt::detailed_route_num_drvs]

# While markers are many, a step gives each clip 3 maze passes rather than the stock 8.
set step 0
while {$markers > 0 && $step < $drc_limit} {
    set passes [expr {$markers > 100 ? 3 : 8}]
    drt::step_dr 7 [expr {-($step % 7)}] $passes $shape_cost $marker_cost [expr {2 * $shape_cost}] \
        0.95 0 0
    set markers [drt::detailed_route_num_drvs]
    incr step
}
drt::step_end
puts "detailed route: [expr {$step + 1}] iterations, $markers markers"

# Antenna repair
if {[repair_antennas]} {
    detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt -verbose 1
}
