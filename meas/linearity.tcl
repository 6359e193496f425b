#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] sndr.tcl]

namespace eval linearity {
    variable codes 32
    variable shortest [expr {32 * 64}]
}

proc linearity::fail {message} {
    return -code error -errorcode {LINEARITY} $message
}

proc linearity::histogram {record} {
    variable codes
    set counts [lrepeat $codes 0]
    foreach code $record {
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    return $counts
}

# The inl of a code is the error of its upper edge, the running sum of dnl from code 0. Over
# whole turns the dnl sum to zero, so the last edge closes on the first at zero.
proc linearity::measure {record} {
    variable shortest
    set total [llength $record]
    if {$total < $shortest} {
        fail "the record holds $total codes, fewer than the $shortest a histogram needs"
    }
    set counts [histogram $record]
    set missing [lsearch -all -exact $counts 0]
    if {[llength $missing] == 1} {
        fail "code $missing never occurs"
    } elseif {[llength $missing]} {
        fail "codes [join $missing {, }] never occur"
    }

    set mean [expr {double($total) / [llength $counts]}]
    set dnl {}
    set inl {}
    set sum 0.0
    foreach count $counts {
        set step [expr {$count / $mean - 1.0}]
        set sum [expr {$sum + $step}]
        lappend dnl $step
        lappend inl $sum
    }
    set dnl_max [tcl::mathfunc::max {*}[lmap value $dnl {expr {abs($value)}}]]
    set inl_max [tcl::mathfunc::max {*}[lmap value $inl {expr {abs($value)}}]]
    dict create counts $counts dnl $dnl inl $inl dnl_max_lsb $dnl_max inl_max_lsb $inl_max
}

proc linearity::measure_file {path} {
    set record [sndr::read_codes $path]
    if {[catch {measure $record} result]} {
        fail "$path: $result"
    }
    return $result
}

proc linearity::main {argv} {
    if {[llength $argv] != 1} {
        fail "usage: linearity.tcl RECORD"
    }
    set result [measure_file [lindex $argv 0]]

    puts "code  count      dnl      inl"
    set code 0
    foreach count [dict get $result counts] dnl [dict get $result dnl] inl [dict get $result inl] {
        puts [format "%4d %6d %8.4f %8.4f" $code $count $dnl $inl]
        incr code
    }
    puts [format "dnl_max_lsb = %.4f" [dict get $result dnl_max_lsb]]
    puts [format "inl_max_lsb = %.4f" [dict get $result inl_max_lsb]]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {linearity::main $::argv} message]} {
        puts stderr "linearity: $message"
        exit 1
    }
}
