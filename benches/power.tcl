#!/usr/bin/env tclsh
# the power deck on a copy of the core whose blocks each take their supply through a 0 V meter

source [file join [file dirname [file normalize [info script]]] model_blocks.tcl]

set blocks {bias {xbias} th {xthi xthq} comp {xci1 xcq1 xci2 xcq2} dac {xdrvi xdaci xdrvq xdacq}}

set folder [need_env SIGNOFF_DIR]
set core [read_text [file join $model_root netlist khuphase_core.spice]]
set meters ""
foreach {block instances} $blocks {
    foreach instance $instances {
        if {[regsub -line "^$instance VDD " $core "$instance vdd_$block " core] != 1} {
            fail "no instance $instance on VDD in khuphase_core.spice"
        }
    }
    append meters "vmeter_$block VDD vdd_$block 0\n"
}
if {[regsub -line {^\.ends khuphase_core$} $core "$meters.ends khuphase_core" core] != 1} {
    fail "no end of khuphase_core in khuphase_core.spice"
}
write_text [file join $folder khuphase_core.spice] $core

# the top level and the fixture, each pointed at the copy below it
set top [read_text [file join $model_root netlist khuphase.spice]]
if {[regsub -line {^\.include khuphase_core\.spice$} $top ".include \"[file join $folder khuphase_core.spice]\"" top] != 1} {
    fail "khuphase.spice does not include khuphase_core.spice"
}
write_text [file join $folder khuphase.spice] [string map [list {$ROOT} $model_root] $top]
set fixture [read_text [file join $model_root benches khuphase_fixture.inc]]
if {[regsub -line {^\.include \$ROOT/netlist/khuphase\.spice$} $fixture ".include \"[file join $folder khuphase.spice]\"" fixture] != 1} {
    fail "khuphase_fixture.inc does not include the top level"
}
write_text [file join $folder khuphase_fixture.inc] $fixture

write_deck $folder power "" [list {$ROOT/benches/khuphase_fixture.inc} [file join $folder khuphase_fixture.inc]]
run_decks [list $folder]

# the blocks' shares must add up to the total
set log [file join $folder run.log]
set figures [figures_of $log]
set total [figure $figures power_uw $log]
set sum 0.0
foreach {block instances} $blocks {
    set share [figure $figures power_${block}_uw $log]
    puts "power_${block}_uw = [format %.3f $share]"
    set sum [expr {$sum + $share}]
}
if {abs($sum - $total) > 0.01 * $total} {fail "the blocks' shares add up to $sum uW against $total uW"}
puts "power_uw = [format %.3f $total]"
puts "bias_pin_uw = [format %.4f [figure $figures bias_pin_uw $log]]"

# the power of a converter that reads wrong codes is no figure
set expected {3 12 21 30 7 16 25 2}
if {[catch {exec tclsh [file join $model_root meas codes_right.tcl] --expect $expected \
        [file join $folder record.txt] 2>@1} output]} {
    fail "codes_right failed: $output"
}
puts $output
if {![regexp -line {^codes_right = (\d+)$} $output -> right] || $right != [llength $expected]} {
    fail "the power run read [expr {[info exists right] ? $right : "no"}] codes right of [llength $expected]"
}
