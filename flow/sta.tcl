# DESIGN AT ONE CORNER
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# WORST PATH OF EACH GROUP
foreach delay {max min} {
    foreach path_end [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack] {
        set endpoint [get_full_name [[$path_end path] pin]]
        puts "flow-sta: slack $delay [sta::format_time [$path_end slack] 4] $endpoint ([$path_end check_role])"
    }
}

# ELECTRICAL LIMITS
# Fanout is left out because neither the Liberty nor the SDC sets a limit,
# and the count crashes this OpenSTA without one.
puts "flow-sta: max_slew_violations = [sta::max_slew_violation_count]"
puts "flow-sta: max_capacitance_violations = [sta::max_capacitance_violation_count]"

# ROUTING AND PLACEMENT
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "flow-sta: unrouted_nets = $unrouted"
puts "flow-sta: routed = [design_is_routed]"
puts "flow-sta: placement_legal = [expr {[catch {check_placement -verbose}] == 0}]"
