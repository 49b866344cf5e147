set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results results/ihp-sg13g2/macula_cal/base

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(MACULA_ROOT)/flow/macula_cal.sdc
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
    read_spef -corner $corner $results/6_final.spef
}

# violations
report_check_types -max_slew -max_capacitance -max_fanout -violators
set drc [[[ord::get_db_block] findMarkerCategory DRC] getMarkerCount]
set antennas [check_antennas]
set slew [sta::max_slew_violation_count]
set capacitance [sta::max_capacitance_violation_count]
set fanout [sta::max_fanout_violation_count]
puts "routing $drc, antenna $antennas, slew $slew, capacitance $capacitance, fanout $fanout"
puts "violations = [expr {$drc + $antennas + $slew + $capacitance + $fanout}]"

# worst slack over both corners
set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [sta::worst_slack -max -corner $corner]
    lappend hold [sta::worst_slack -min -corner $corner]
    puts "$corner: setup [format %.3f [lindex $setup end]] ns, hold [format %.3f [lindex $hold end]] ns"
}
puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
