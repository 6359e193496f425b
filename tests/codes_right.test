package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas codes_right.tcl]

set sequence {3 12 21 30 7 16 25 2}

proc figure {name {vdd 1.8} {expected {3 12 21 30 7 16 25 2}}} {
    set rows [codes_right::read_record [file join $::root tests cases $name]]
    codes_right::score [codes_right::codes $rows $vdd] $expected
}

test right-1 {a known sequence gives all eight} {
    figure right.txt
} 8

test right-2 {the codes are read in order, most significant bit first} {
    codes_right::codes [codes_right::read_record [file join $root tests cases right.txt]] 1.8
} {3 12 21 30 7 16 25 2}

test right-3 {a record at the low supply is read against its own half supply} {
    figure right_low_supply.txt 1.62
} 8

test wrong-1 {a wrong first code costs one} {
    figure wrong_first.txt
} 7

test wrong-2 {codes off by one are all wrong} {
    figure off_by_one.txt
} 0

test wrong-3 {a swapped bit order leaves only the palindrome 21 right} {
    figure swapped_bits.txt
} 1

test count-1 {one extra VALID gives 0} {
    figure extra_valid.txt
} 0

test count-2 {one missing VALID gives 0} {
    figure missing_valid.txt
} 0

test count-3 {the expected list sets the count, in either direction} {
    list [figure right.txt 1.8 {3 12 21 30 7 16 25}] [figure right.txt 1.8 {3 12 21 30 7 16 25 2 11}]
} {0 0}

test first-1 {with first, only the leading codes count, and a wrong later code costs nothing} {
    list [codes_right::score {3 12 21 9} {3 12 21 30} 2] [codes_right::score {3 12 21 9} {3 12 21 30}]
} {2 3}

test first-2 {with first, a wrong leading code costs one, whichever of the two it is} {
    list [codes_right::score {4 12 21 30} {3 12 21 30} 2] [codes_right::score {3 11 21 30} {3 12 21 30} 2]
} {1 1}

test first-3 {with first, the strobe count is still held to the whole expected list} {
    codes_right::score {3 12 21} {3 12 21 30} 2
} 0

test record-1 {a missing record fails} -body {
    figure no_such_record.txt
} -returnCodes error -match glob -result {no record at *}

test record-2 {a garbled line fails} -body {
    figure garbled.txt
} -returnCodes error -match glob -result {line 121 of * has 5 columns, not 12}

test record-3 {a record cut before the last code can be read fails} -body {
    figure cut_short.txt
} -returnCodes error -match glob -result {the record ends before *}

test main-1 {the command prints the figure} -body {
    exec tclsh [file join $root meas codes_right.tcl] --vdd 1.8 --expect $sequence [file join $root tests cases wrong_first.txt]
} -match glob -result {*valid_count = 8*codes_right = 7}

test main-2 {the command fails without a supply voltage} -body {
    exec env -u SIGNOFF_VDD tclsh [file join $root meas codes_right.tcl] --expect $sequence [file join $root tests cases right.txt]
} -returnCodes error -match glob -result {*no supply voltage*}

test main-3 {the command fails on a code that is not 5 bits} -body {
    exec tclsh [file join $root meas codes_right.tcl] --vdd 1.8 --expect {3 32} [file join $root tests cases right.txt]
} -returnCodes error -match glob -result {*not a 5-bit code*}

test main-4 {the command counts the leading codes that --first names} -body {
    exec tclsh [file join $root meas codes_right.tcl] --vdd 1.8 --first 2 --expect $sequence [file join $root tests cases wrong_first.txt]
} -match glob -result {*valid_count = 8*codes_right = 1}

test main-5 {the command fails on a --first past the expected list} -body {
    exec tclsh [file join $root meas codes_right.tcl] --vdd 1.8 --first 9 --expect $sequence [file join $root tests cases right.txt]
} -returnCodes error -match glob -result {*not a count from 1 to 8*}

cleanupTests
