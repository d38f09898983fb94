# Worst setup and hold slack of the routed sequencer at one corner

set results $::env(RESULTS_DIR)

read_liberty $::env(CORNER_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The SDC's loads count only once the SPEF has been read after them.
read_spef $results/6_final.spef

if {![check_setup -verbose]} {
    error "check_setup found unclocked or unconstrained items"
}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# An empty timing graph gives an infinite slack, which must never pass.
foreach {name side} {setup max hold min} {
    set slack [worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no $name path was timed"
    }
    puts [format "corner_%s %.3f" $name $slack]
}
