# ---------------------------------------------------------------------------
# constraint.sdc : test-mode timing of the trim logic
# ---------------------------------------------------------------------------
# The minimum test clock is 8.0 ns, 4.0 ns high and 4.0 ns low. The logic is timed with the low phase
# 2.0 ns shorter: with the high phase and every input and output delay counted from the edges as
# below, a longer low phase only adds time to the paths that start or end at a falling edge, so the
# slack found here holds at the minimum test clock.
set period 6.0

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
# The test-mode CLKB stays high for 4.0 ns, so that the amplifiers resolve near their threshold at ss.
create_clock -name clkb -period $period -waveform {0 4.0} [get_ports clkb]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------------------
# Drive, load and derate
# ---------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
set pins      [get_ports {enb web addrb[*] dinb[*] tm}]
set decisions [get_ports {decision[*]}]

set_input_delay -clock clkb -min 0.1                       $pins
set_input_delay -clock clkb -max [expr {$period - 0.2}]    $pins
set_input_delay -clock clkb -min 0.5                       $decisions
set_input_delay -clock clkb -max 3.4                       $decisions

# RSTN is changed only while TM is low, when the clock gate holds every register's clock still, so
# its release meets no clock edge. Timed from CLKB with the pin budget, it could never meet the
# recovery check of the registers on the falling edge, 4.0 ns after the launching edge.
set_false_path -from [get_ports rstn]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
set codes     [get_ports {code[*]}]
set trim_word [get_ports {word[*] select}]

set_output_delay -clock clkb 0.2                           $codes
set_output_delay -clock clkb [expr {$period - 3.0}]        $trim_word

# The code register changes at a falling edge, and a read takes its word from the next rising
# edge on, so that path has until 3.0 ns after that edge rather than before the falling edge.
set_multicycle_path -setup 2 -fall_from [get_clocks clkb] -to $trim_word
set_multicycle_path -hold  1 -fall_from [get_clocks clkb] -to $trim_word

# TM gates select directly and is held through every test-mode read. It changes only on entry to and
# exit from test mode, when no trim word is strobed, so its own path to select is not timed.
set_false_path -from [get_ports tm] -to [get_ports select]
