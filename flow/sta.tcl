# Sign-off timing of the routed SAR at one corner

set results $::env(RESULTS_DIR)
read_db $results/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Derate cells and nets by 5% each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst_slack is in the library's time unit, ns
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
