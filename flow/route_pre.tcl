# ---------------------------------------------------------------------------
# route_pre.tcl : detailed route set up for stepping
# ---------------------------------------------------------------------------
# The router is only initialized here and is stepped in route_post.tcl, so that the two full
# rip-up iterations after the first can be left out.
set ::env(DETAILED_ROUTE_ARGS) "-single_step_dr -verbose 1"
set ::env(SKIP_ANTENNA_REPAIR_POST_DRT) 1
