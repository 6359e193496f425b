set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set logs $::env(FLOW_LOGS)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set flow [file dirname [file normalize [info script]]]

proc need {path} {
  if {![file isfile $path]} { error "missing $path" }
  return $path
}

proc ns {seconds} { format %.3f [expr {$seconds * 1e9}] }

# routed design, both sign-off corners and the typical one for power
define_corners slow fast typical
read_liberty -corner slow [need $liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib]
read_liberty -corner fast [need $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib]
read_liberty -corner typical [need $liberty/sky130_fd_sc_hd__tt_025C_1v80.lib]
read_db [need $results/6_final.odb]
read_sdc [need $flow/khuphase_ctrl.sdc]
set_propagated_clock [all_clocks]

# parasitics extracted by the flow's own OpenRCX at its final step
read_spef [need $results/6_final.spef]

# slack at both corners, with the data checks of the strobe gates among the setup and hold ends
set enables {}
foreach gate [strobe_gates] { lappend enables [lindex $gate 1] }
set figures {}
set gating {}
foreach corner {slow fast} {
  set worst [dict create max {} min {}]
  foreach side {max min} {
    set ends [find_timing_paths -scenes $corner -path_delay $side \
      -group_path_count 100000 -endpoint_path_count 1 -sort_by_slack]
    set checked 0
    foreach end $ends {
      dict lappend worst $side [$end slack]
      if {[$end is_data_check]} {
        incr checked
        lappend gating [$end slack]
      }
    }
    if {$checked != [llength $enables]} {
      error "$checked of [llength $enables] strobe gates have a $side check at $corner"
    }
  }
  dict set figures setup_slack_${corner}_ns [ns [tcl::mathfunc::min {*}[dict get $worst max]]]
  dict set figures hold_slack_${corner}_ns [ns [tcl::mathfunc::min {*}[dict get $worst min]]]
  report_checks -corner $corner -path_delay min_max -group_path_count 5 -format full_clock_expanded \
    > $reports/figures_checks_$corner.rpt
  report_checks -corner $corner -path_delay min_max -to $enables -format full_clock_expanded \
    > $reports/figures_gating_$corner.rpt
}
set setup [expr {min([dict get $figures setup_slack_slow_ns], [dict get $figures setup_slack_fast_ns])}]
set hold [expr {min([dict get $figures hold_slack_slow_ns], [dict get $figures hold_slack_fast_ns])}]
dict set figures setup_slack_ns [format %.3f $setup]
dict set figures hold_slack_ns [format %.3f $hold]
dict set figures gating_slack_ns [ns [tcl::mathfunc::min {*}$gating]]

# violations left by detailed routing, as last counted in its log and listed in its report
set route_log [open [need $logs/5_2_route.log]]
set counts [regexp -all -inline {Number of violations = ([0-9]+)} [read $route_log]]
close $route_log
if {[llength $counts] == 0} { error "no violation count in $logs/5_2_route.log" }
set violations [lindex $counts end]
set drc_report [open [need $reports/5_route_drc.rpt]]
set listed [regexp -all {violation type:} [read $drc_report]]
close $drc_report
if {$listed != $violations} {
  error "5_route_drc.rpt lists $listed violations, the route log counts $violations"
}
dict set figures drc_violations $violations

# logic cells and their area, without taps, fill and decaps
set count 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} continue
  if {[regexp {(fill|tap|decap)} [$master getName]]} continue
  incr count
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set dbu [$block getDbUnitsPerMicron]
dict set figures cell_count $count
dict set figures cell_area_um2 [format %.1f [expr {$area / $dbu / $dbu}]]

# power at typical with the activity of continuous conversion (no pd pulse after start-up)
read_vcd -scope khuphase_ctrl_activity_tb/dut [need $::env(ACTIVITY_VCD)]
report_power -corner typical > $reports/figures_power.rpt
set power [sta::design_power [sta::find_scene typical]]
dict set figures logic_power_uw [format %.2f [expr {[lindex $power 3] * 1e6}]]

dict for {name value} $figures {
  puts "$name = $value"
}
