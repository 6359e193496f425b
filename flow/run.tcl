set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc run {log args} {
  if {[catch {exec {*}$args >& $log} message]} {
    set tail ""
    if {[file isfile $log]} {
      set channel [open $log]
      set tail [join [lrange [split [read $channel] \n] end-30 end] \n]
      close $channel
    }
    fail "[lindex $args 0] failed ($message), see $log\n$tail"
  }
}

foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists env($name)] || ![file isdirectory $env($name)]} { fail "$name is not a folder" }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
  set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

# abc hangs with a long TMPDIR
set env(TMPDIR) /tmp

# two threads at most on the shared machine
set cores [expr {min(2, [exec nproc])}]

# RTL to routed GDS
set started [clock seconds]
run $work/flow.log make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
  WORK_HOME=$work NUM_CORES=$cores finish
set place sky130hd/khuphase_ctrl/base
foreach file {6_final.gds 6_final.odb 6_final.spef} {
  if {![file isfile $work/results/$place/$file]} { fail "the flow left no $file" }
}
puts "flow_minutes = [format %.1f [expr {([clock seconds] - $started) / 60.0}]]"

# activity of continuous conversion
file mkdir $work/activity
run $work/activity/compile.log iverilog -g2012 -o $work/activity/bench.vvp \
  $root/tb/khuphase_ctrl_activity_tb.sv $root/rtl/khuphase_ctrl.sv $root/rtl/khuphase_clock_gate.sv
run $work/activity/run.log vvp -n $work/activity/bench.vvp +vcd=$work/activity/khuphase_ctrl.vcd
set channel [open $work/activity/run.log]
set simulated [read $channel]
close $channel
if {![regexp {conversions = ([0-9]+)} $simulated -> conversions] || $conversions < 100} {
  fail "the activity bench converted too little, see $work/activity/run.log"
}

# figures of the routed design
set env(FLOW_RESULTS) $work/results/$place
set env(FLOW_REPORTS) $work/reports/$place
set env(FLOW_LOGS) $work/logs/$place
set env(ACTIVITY_VCD) $work/activity/khuphase_ctrl.vcd
run $work/figures.log openroad -no_init -no_splash -threads 1 -exit $root/flow/figures.tcl
set channel [open $work/figures.log]
set printed [read $channel]
close $channel
foreach name {setup_slack_ns hold_slack_ns gating_slack_ns drc_violations logic_power_uw} {
  if {![regexp -line "^$name = (\[-0-9.eE+\]+)\$" $printed]} { fail "figures.tcl printed no $name, see $work/figures.log" }
}
foreach line [split $printed \n] {
  if {[regexp {^[a-z][a-z0-9_]* = [-0-9.eE+]+$} $line]} { puts $line }
}
