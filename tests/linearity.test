package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas linearity.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc script {args} {
    exec tclsh [file join $::root meas linearity.tcl] {*}$args
}

# expected result "VALUE TOLERANCE", or lists of values against one tolerance
proc within {expected actual} {
    set tolerance [lindex $expected end]
    set values [lrange $expected 0 end-1]
    if {[llength $values] == 1} {set values [lindex $values 0]}
    if {[llength $values] != [llength $actual]} {return 0}
    foreach value $values got $actual {
        if {![string is double -strict $got] || abs($got - $value) > $tolerance} {return 0}
    }
    return 1
}
customMatch within within

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

# Code widths of the known-edge ramp in an even octant, from the edges at atan 0.2, 0.4 and
# 0.7 (11.3099, 21.8014 and 34.9920 degrees) and the octant's end at 45 degrees:
#   code 0  11.3099           dnl = 11.3099 / 11.25 - 1 = +0.0053
#   code 1  21.8014 - 11.3099 = 10.4915, dnl = -0.0674
#   code 2  34.9920 - 21.8014 = 13.1906, dnl = +0.1725
#   code 3  45 - 34.9920      = 10.0080, dnl = -0.1104
# An odd octant holds the same widths in reverse order. The inl is the running sum,
# +0.0053, -0.0621, +0.1104, 0 and then -0.1104, +0.0621, -0.0053, 0, the edge at
# 34.9920 degrees against 33.75. With 256 points to a code on average a count is within
# one point of its width, 1/256 LSB, so the figures are held to 0.005 LSB.
set edge_dnl {0.0053 -0.0674 0.1725 -0.1104 -0.1104 0.1725 -0.0674 0.0053}
set edge_inl {0.0053 -0.0621 0.1104 0.0 -0.1104 0.0621 -0.0053 0.0}

test ideal-1 {the ideal ramp reads 0 LSB} -body {
    set result [linearity::measure_file [case ramp_ideal.txt]]
    list [dict get $result dnl_max_lsb] [dict get $result inl_max_lsb]
} -match within -result {{0 0} 0.001}

test ideal-2 {the ideal ramp fills every code alike} -body {
    lsort -unique [dict get [linearity::measure_file [case ramp_ideal.txt]] counts]
} -result 128

test edges-1 {the known-edge ramp, dnl of the first quadrant} -body {
    rounded [lrange [dict get [linearity::measure_file [case ramp_edges.txt]] dnl] 0 7]
} -match within -result [list $edge_dnl 0.005]

test edges-2 {the known-edge ramp, inl of the first quadrant} -body {
    rounded [lrange [dict get [linearity::measure_file [case ramp_edges.txt]] inl] 0 7]
} -match within -result [list $edge_inl 0.005]

test edges-3 {every quadrant repeats the first} -body {
    rounded [dict get [linearity::measure_file [case ramp_edges.txt]] dnl]
} -match within -result [list [concat $edge_dnl $edge_dnl $edge_dnl $edge_dnl] 0.005]

test edges-4 {the known-edge ramp, largest dnl and inl} -body {
    set result [linearity::measure_file [case ramp_edges.txt]]
    list [dict get $result dnl_max_lsb] [dict get $result inl_max_lsb]
} -match within -result {{0.1725 0.1104} 0.005}

test edges-5 {the command prints both figures} -body {
    set output [script [case ramp_edges.txt]]
    regexp {dnl_max_lsb = (\S+)\ninl_max_lsb = (\S+)$} $output -> dnl inl
    list $dnl $inl
} -match within -result {{0.1725 0.1104} 0.005}

test edges-6 {inl closes on zero at the last code} -body {
    lindex [dict get [linearity::measure_file [case ramp_edges.txt]] inl] end
} -match within -result {0 1e-9}

test record-1 {a missing code fails} -body {
    script [case ramp_missing.txt]
} -returnCodes error -match glob -result {*ramp_missing.txt: code 13 never occurs*}

test record-2 {a record shorter than 32 x 64 codes fails} -body {
    script [case ramp_short.txt]
} -returnCodes error -match glob -result {*ramp_short.txt: the record holds 1024 codes, fewer than the 2048 *}

test record-3 {a garbled line fails, naming file and line} -body {
    script [case ramp_garbled.txt]
} -returnCodes error -match glob -result {*line 2051 of *ramp_garbled.txt holds '12.5', which is not a code*}

test record-4 {a missing record fails} -body {
    script [case ramp_no_such_record.txt]
} -returnCodes error -match glob -result {*no record at *ramp_no_such_record.txt*}

test record-5 {two missing codes are both named} -body {
    linearity::measure [lrepeat 4096 0]
} -returnCodes error -match glob -result {codes 1, 2, *, 31 never occur}

cleanupTests
