#!/usr/bin/env tclsh
# runs every tests/*.test in its own interpreter and ends with the count

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}
foreach path [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken [file tail $path]
        continue
    }
    if {$skip > 0} {lappend broken "[file tail $path] skipped $skip"}
    incr passed $pass
    incr failed $fail
}
if {[llength $broken]} {
    puts "tests that did not run whole: [join $broken {, }]"
    incr failed [llength $broken]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
