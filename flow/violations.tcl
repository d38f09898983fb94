# Antenna violations and unrouted nets of the routed sequencer

read_db $::env(RESULTS_DIR)/6_final.odb

set antenna_nets [check_antennas -report_file $::env(RUN_DIR)/antenna.rpt]

# Supply nets are special-routed by the PDN and have no ordinary wire.
set unrouted_nets 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terms > 1 && [$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted_nets
    }
}

if {![string is integer -strict $antenna_nets]} {
    error "check_antennas returned '$antenna_nets'"
}
puts "count_antenna $antenna_nets"
puts "count_unrouted $unrouted_nets"
