# Slack of the routed armet_dec at the slow and fast corners, each with its own extraction
read_db $::env(RESULTS_DIR)/6_final.odb

define_corners slow fast
foreach corner {slow fast} {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_sdc $::env(ARMET_SDC)
set_propagated_clock [all_clocks]

# extraction
# The slow corner takes the kit's maximum RC rules and the fast corner its minimum.
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
foreach {corner bound} {slow max fast min} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules.$bound.calibre
    write_spef $::env(REPORTS_DIR)/armet_$corner.spef
}
foreach corner {slow fast} {
    read_spef -corner $corner $::env(REPORTS_DIR)/armet_$corner.spef
}

# checks
check_setup -verbose
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        report_checks -corner $corner -path_delay $delay -format full_clock_expanded -fields {slew cap} \
            -group_path_count 5 > $::env(REPORTS_DIR)/armet_${check}_$corner.rpt
    }
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "armet_electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
    + [sta::max_fanout_violation_count]}]"
puts "armet_setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "armet_hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"

# netlist with every cell placed, for the gate-level reset test and the SPICE view
write_verilog $::env(REPORTS_DIR)/armet_dec_cells.v
puts "armet_sta_done"
