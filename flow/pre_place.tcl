# ---------------------------------------------------------------------------
# pre_place.tcl : keeps the pin delay cells through placement
# ---------------------------------------------------------------------------
# Timing-driven placement strips every buffer first, the pin delay cells among them.
set_dont_touch [get_cells pin_delay*]
