#!/usr/bin/env tclsh
# runs every tests/*.test in its own interpreter and ends with the count; the cases named in
# tests/misses are listed misses, printed and not counted as failures

set here [file dirname [file normalize [info script]]]

set misses {}
set handle [open [file join $here misses] r]
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line -> file name reason]} {
        puts "unreadable line in tests/misses: $line"
        exit 1
    }
    dict set misses "$file $name" $reason
}
close $handle

set passed 0
set failed 0
set missed {}
set broken {}
foreach path [lsort [glob -directory $here *.test]] {
    set file [file tail $path]
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $file
        continue
    }
    if {$skip > 0} {lappend broken "$file skipped $skip"}
    set failures [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output]
    foreach {line name} $failures {
        if {[dict exists $misses "$file $name"]} {
            lappend missed "$file $name"
            incr fail -1
        }
    }
    incr passed $pass
    incr failed $fail
}
dict for {key reason} $misses {
    if {$key ni $missed} {
        puts "listed miss $key no longer fails: take it off tests/misses"
        incr failed
    }
}
if {[llength $broken]} {
    puts "tests that did not run whole: [join $broken {, }]"
    incr failed [llength $broken]
}
foreach key $missed {
    puts "listed miss: $key ([dict get $misses $key])"
}
puts "$passed passed, $failed failed, [llength $missed] listed misses"
exit [expr {$failed > 0}]
