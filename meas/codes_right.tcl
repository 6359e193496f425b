#!/usr/bin/env tclsh
# codes_right: the n-th VALID strobe of a record against the n-th expected code

namespace eval codes_right {
    # D is read this long after VALID rises, well inside its 83 ns cycle
    variable settle 20e-9
}

proc codes_right::fail {message} {
    return -code error -errorcode {CODES_RIGHT} $message
}

# wrdata record: time and value for VALID, D4, D3, D2, D1, D0 on each line
proc codes_right::read_record {path} {
    if {![file readable $path]} {
        fail "no record at $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 12} {
            fail "line $number of $path has [llength $words] columns, not 12"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                fail "line $number of $path holds '$word', which is not a number"
            }
        }
        set time [lindex $words 0]
        foreach {column_time value} $words {
            if {$column_time != $time} {
                fail "line $number of $path mixes times $time and $column_time"
            }
        }
        if {[llength $rows] && $time <= [lindex $rows end 0]} {
            fail "line $number of $path goes back in time"
        }
        lappend rows [list $time {*}[lmap {column_time value} $words {set value}]]
    }
    if {[llength $rows] < 2} {
        fail "$path holds [llength $rows] samples, too few for a record"
    }
    return $rows
}

proc codes_right::value_at {rows time column} {
    set previous [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            set v0 [lindex $previous $column]
            set v1 [lindex $row $column]
            if {$t1 == $t0} {return $v1}
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $row
    }
    fail "the record ends before [format %.4g $time] s, where a code must be read"
}

# codes read at each rising crossing of VALID through half the supply
proc codes_right::codes {rows vdd} {
    variable settle
    set threshold [expr {$vdd / 2.0}]
    set codes {}
    set high [expr {[lindex $rows 0 1] > $threshold}]
    foreach row [lrange $rows 1 end] {
        set now [expr {[lindex $row 1] > $threshold}]
        if {$now && !$high} {
            set time [expr {[lindex $row 0] + $settle}]
            set code 0
            foreach column {2 3 4 5 6} {
                set code [expr {2 * $code + ([value_at $rows $time $column] > $threshold)}]
            }
            lappend codes $code
        }
        set high $now
    }
    return $codes
}

# the figure is 0 unless exactly as many strobes as codes expected arrived; with first, only
# that many leading codes count
proc codes_right::score {codes expected {first {}}} {
    if {[llength $codes] != [llength $expected]} {
        return 0
    }
    if {$first eq {}} {set first [llength $expected]}
    set right 0
    foreach code [lrange $codes 0 $first-1] want [lrange $expected 0 $first-1] {
        if {$code == $want} {incr right}
    }
    return $right
}

proc codes_right::main {argv} {
    set expected {}
    set first {}
    set vdd ""
    if {[info exists ::env(SIGNOFF_VDD)]} {set vdd $::env(SIGNOFF_VDD)}
    set paths {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            --expect {set argv [lassign $argv expected]}
            --vdd {set argv [lassign $argv vdd]}
            --first {set argv [lassign $argv first]}
            default {lappend paths $word}
        }
    }
    if {[llength $paths] != 1} {
        fail "usage: codes_right.tcl --expect 'CODES' \[--first N\] \[--vdd VOLTS\] RECORD"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "no supply voltage: give --vdd or SIGNOFF_VDD"
    }
    if {![llength $expected]} {
        fail "no expected codes given"
    }
    foreach code $expected {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            fail "expected code '$code' is not a 5-bit code"
        }
    }
    if {$first ne {} && (![string is integer -strict $first] || $first < 1 || $first > [llength $expected])} {
        fail "--first '$first' is not a count from 1 to [llength $expected]"
    }
    set codes [codes [read_record [lindex $paths 0]] $vdd]
    puts "codes read: $codes"
    puts "codes expected: $expected"
    puts "valid_count = [llength $codes]"
    puts "codes_right = [score $codes $expected $first]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {codes_right::main $argv} message]} {
        puts stderr "codes_right: $message"
        exit 1
    }
}
