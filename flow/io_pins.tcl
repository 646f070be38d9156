# ---------------------------------------------------------------------------
# io_pins.tcl : port B and clock pins on the left edge
# ---------------------------------------------------------------------------
# The pin registers must see data and clock within a window of tens of ps, so their pins, CLKB
# and TM are kept together on one edge, close to the pin branch of the clock.
set pin_names {enb web}
foreach bit {0 1 2 3} {
    lappend pin_names "addrb\[$bit\]"
}
lappend pin_names tm clkb
for {set bit 0} {$bit < 16} {incr bit} {
    lappend pin_names "dinb\[$bit\]"
}
set_io_pin_constraint -region left:* -group -order -pin_names $pin_names
