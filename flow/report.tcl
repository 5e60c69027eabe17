# Worst slack at each corner, DRC count, cell count, and the routed netlist with supplies

set results $::env(RESULTS)
set work $::env(WORK)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set platform $::env(FLOW_HOME)/platforms/sky130hd

define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SOURCE)/flow/constraint.sdc
set_propagated_clock [all_clocks]

# parasitics from the routed wires
source $platform/setRC.tcl
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $work/msb_rotator.spef
read_spef $work/msb_rotator.spef

set figures [open $work/figures.txt w]
foreach corner {slow fast} {
    foreach {kind side} {setup max hold min} {
        set slack [sta::worst_slack -$side -corner $corner]
        puts $figures [format "flow_%s_slack_%s_ns = %.4f" $kind $corner $slack]
    }
    report_checks -corner $corner -path_delay max -group_path_count 6 -format full_clock_expanded > $work/setup_$corner.rpt
    report_checks -corner $corner -path_delay min -group_path_count 6 -format full_clock_expanded > $work/hold_$corner.rpt
    report_checks -corner $corner -path_delay min -to [all_outputs] -format full_clock_expanded >> $work/hold_$corner.rpt
}

# routing violations as the detailed router left them, counted in its report and read from
# its metrics; a report with lines but no violation in a known form, or two counts that
# differ, stop the run
set drc $::env(WORK)/reports/sky130hd/msb_rotator/base/5_route_drc.rpt
set violations 0
set content 0
set stream [open $drc]
foreach line [split [read $stream] "\n"] {
    if {[string trim $line] ne ""} { incr content }
    if {[string match "violation type:*" [string trim $line]]} { incr violations }
}
close $stream
if {$content > 0 && $violations == 0} {
    error "$drc has $content lines and no line of the form 'violation type:'"
}
package require json
set stream [open $::env(WORK)/logs/sky130hd/msb_rotator/base/5_2_route.json]
set metrics [json::json2dict [read $stream]]
close $stream
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    error "the route metrics hold no detailedroute__route__drc_errors"
}
set counted [dict get $metrics detailedroute__route__drc_errors]
if {$counted != $violations} {
    error "the route metrics give $counted violations and $drc gives $violations"
}
puts $figures "flow_drc_violations = $violations"

puts $figures "flow_cells = [llength [get_cells *]]"
close $figures

write_verilog -include_pwr_gnd $work/msb_rotator_pwr.v
