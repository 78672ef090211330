# Worst setup and hold slack of the routed bgr_ctrl at each corner
# The flow's own report merges its corners, and report_worst_slack -corner stops with
# STA-0562 in this OpenROAD, so we ask sta::worst_slack for each corner.

set results $::env(BGR_CTRL_RESULTS)
set corners {slow fast}

define_corners {*}$corners
read_liberty -corner slow $::env(BGR_CTRL_SLOW_LIB)
read_liberty -corner fast $::env(BGR_CTRL_FAST_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc

# the flow has one RC model, so both corners read the same SPEF
foreach corner $corners {
    read_spef -corner $corner $results/6_final.spef
}
set_propagated_clock [all_clocks]

foreach corner $corners {
    puts "setup_slack_${corner}_ns = [sta::worst_slack -corner $corner -max]"
    puts "hold_slack_${corner}_ns = [sta::worst_slack -corner $corner -min]"
}
