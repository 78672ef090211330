# bgr_ctrl: LOAD as a 50 MHz clock
current_design bgr_ctrl

set period 20.0
create_clock -name load -period $period [get_ports load]

# TRIM, RANGE and both resets change after LOAD falls, the latches' closing edge. Counted
# from the opening edge, every latch would borrow and the worst setup would read exactly 0.
set inputs [all_inputs -no_clocks]
set_input_delay -clock load -clock_fall -max [expr 0.2 * $period] $inputs
set_input_delay -clock load -clock_fall -min 0.0 $inputs
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]

# TH, BN and RNG drive the level shifters, which have no clock, so they get a load and no
# output delay
set_load 0.01 [all_outputs]

# 5 % derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
