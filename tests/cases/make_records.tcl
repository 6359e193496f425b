#!/usr/bin/env tclsh
# writes the codes_right records of tests/cases; run from the project root

proc record {name vdd codes {bit_order {4 3 2 1 0}} {end_after 83e-9} {broken_line 0}} {
    set step 5e-9
    set first 200e-9
    set pitch 1e-6
    set stop [expr {$first + ([llength $codes] - 1) * $pitch + $end_after}]
    set stream [open tests/cases/$name w]
    puts $stream "# written by tests/cases/make_records.tcl"
    set number 0
    for {set time 0.0} {$time <= $stop + 1e-12} {set time [expr {$time + $step}]} {
        if {[incr number] == $broken_line} {
            puts $stream "[format %.6e $time] 1.8 [format %.6e $time] nan x"
            continue
        }
        set valid 0.0
        set bits {0 0 0 0 0}
        set index [expr {int(floor(($time - $first) / $pitch))}]
        if {$index >= 0 && $index < [llength $codes]} {
            set code [lindex $codes $index]
            set bits [lmap bit $bit_order {expr {($code >> $bit) & 1}}]
            set into [expr {$time - $first - $index * $pitch}]
            if {$into >= 0 && $into < 83e-9} {set valid $vdd}
        } elseif {$index >= [llength $codes]} {
            set code [lindex $codes end]
            set bits [lmap bit $bit_order {expr {($code >> $bit) & 1}}]
        }
        set line {}
        foreach value [list $valid {*}[lmap bit $bits {expr {$bit * $vdd}}]] {
            lappend line [format %.6e $time] [format %.6e $value]
        }
        puts $stream [join $line " "]
    }
    close $stream
}

set sequence {3 12 21 30 7 16 25 2}
record right.txt 1.8 $sequence
record right_low_supply.txt 1.62 $sequence
record wrong_first.txt 1.8 {4 12 21 30 7 16 25 2}
record extra_valid.txt 1.8 {3 12 21 30 7 16 25 2 11}
record missing_valid.txt 1.8 {3 12 21 30 7 16 25}
record swapped_bits.txt 1.8 $sequence {0 1 2 3 4}
record off_by_one.txt 1.8 {4 13 22 31 8 17 26 3}
record cut_short.txt 1.8 $sequence {4 3 2 1 0} 10e-9
record garbled.txt 1.8 $sequence {4 3 2 1 0} 83e-9 120
