#!/usr/bin/env tclsh

namespace eval sndr {
    variable lsb_deg 11.25
    variable shortest 2048

    # a coherent quantized tone with noise leaves about -55 dB of its power in a neighbour,
    # and a tone 0.3 bin off leaves 18 %, so 1 % sits far from both
    variable leak_share 0.01
}

proc sndr::fail {message} {
    return -code error -errorcode {SNDR} $message
}

# record reader
proc sndr::read_codes {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "no record at $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream

    set codes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^[0-9]{1,2}$} $line] || [scan $line %d] > 31} {
            fail "line $number of $path holds '$line', which is not a code from 0 to 31"
        }
        lappend codes [scan $line %d]
    }
    return $codes
}

# code to phase
proc sndr::phases {codes {centre 0}} {
    variable lsb_deg
    if {![string is double -strict $centre]} {
        fail "centre '$centre' is not a phase in degrees"
    }
    lmap code $codes {
        set phase [expr {($code + 0.5) * $lsb_deg - $centre}]
        expr {$phase - 360.0 * floor(($phase + 180.0) / 360.0)}
    }
}

# radix-2 fft, real and imaginary lists
proc sndr::fft {real imag} {
    set n [llength $real]
    if {$n < 2 || ($n & ($n - 1)) != 0} {
        fail "$n points is not a power of two"
    }

    set j 0
    for {set i 1} {$i < $n} {incr i} {
        set bit [expr {$n >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j ^ $bit}]
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
            set swap [lindex $imag $i]
            lset imag $i [lindex $imag $j]
            lset imag $j $swap
        }
    }

    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $n} {incr size $size} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set top $k} {$top < $n} {incr top $size} {
                set bottom [expr {$top + $half}]
                set br [lindex $real $bottom]
                set bi [lindex $imag $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $top]
                set ai [lindex $imag $top]
                lset real $top [expr {$ar + $tr}]
                lset imag $top [expr {$ai + $ti}]
                lset real $bottom [expr {$ar - $tr}]
                lset imag $bottom [expr {$ai - $ti}]
            }
        }
    }
    return [list $real $imag]
}

# one-sided power of bins 0 to N/2
proc sndr::spectrum {values} {
    set n [llength $values]
    set zeros [lrepeat $n 0.0]
    lassign [fft $values $zeros] real imag
    set power {}
    for {set bin 0} {$bin <= $n / 2} {incr bin} {
        set share [expr {($bin == 0 || $bin == $n / 2) ? 1.0 : 2.0}]
        lappend power [expr {$share * ([lindex $real $bin] ** 2 + [lindex $imag $bin] ** 2) / double($n) ** 2}]
    }
    return $power
}

# sndr of a record of phases, no window
proc sndr::sndr_of {values {cycles ""}} {
    variable shortest
    variable leak_share
    set n [llength $values]
    if {$n < $shortest} {
        fail "the record holds $n codes, fewer than the $shortest a measurement needs"
    }
    if {($n & ($n - 1)) != 0} {
        fail "the record holds $n codes, which is not a power of two"
    }

    set power [spectrum $values]
    set tone 1
    for {set bin 2} {$bin <= $n / 2} {incr bin} {
        if {[lindex $power $bin] > [lindex $power $tone]} {set tone $bin}
    }
    set tone_power [lindex $power $tone]
    if {$tone_power <= 0} {
        fail "the record holds no tone"
    }
    if {$cycles ne "" && $tone != $cycles} {
        fail "the largest bin is $tone, not the $cycles cycles expected"
    }

    # coherence
    set leak 0.0
    foreach bin [list [expr {$tone - 1}] [expr {$tone + 1}]] {
        if {$bin < 1 || $bin > $n / 2} continue
        if {[lindex $power $bin] >= $leak} {
            set leak [lindex $power $bin]
            set neighbour $bin
        }
    }
    set share [expr {$leak / $tone_power}]
    if {$share > $leak_share} {
        fail [format "bin %d holds %.1f %% of the power of the tone in bin %d, so the record is not coherent" \
            $neighbour [expr {100.0 * $share}] $tone]
    }

    set rest 0.0
    for {set bin 1} {$bin <= $n / 2} {incr bin} {
        if {$bin != $tone} {set rest [expr {$rest + [lindex $power $bin]}]}
    }
    if {$rest <= 0} {
        fail "the record holds no power outside the tone"
    }
    dict create sndr_db [expr {10.0 * log10($tone_power / $rest)}] tone_bin $tone
}

proc sndr::measure {codes {centre 0} {cycles ""}} {
    sndr_of [phases $codes $centre] $cycles
}

proc sndr::measure_file {path {centre 0} {cycles ""}} {
    set codes [read_codes $path]
    if {[catch {measure $codes $centre $cycles} result]} {
        fail "$path: $result"
    }
    return $result
}

# pairs of numbers, no key twice
proc sndr::number_table {table what} {
    if {[catch {dict size $table}]} {
        fail "the $what figures are not a list of pairs"
    }
    set seen {}
    dict for {key value} $table {
        if {![string is double -strict $key] || ![string is double -strict $value]} {
            fail "the $what figure '$key $value' is not a pair of numbers"
        }
        foreach other $seen {
            if {$other == $key} {
                fail "$what $key is given twice"
            }
        }
        lappend seen $key
    }
}

# largest departure from the reference amplitude's sndr
proc sndr::span {figures reference} {
    number_table $figures amplitude
    set base ""
    dict for {amplitude figure} $figures {
        if {$amplitude == $reference} {set base $figure}
    }
    if {$base eq ""} {
        fail "no SNDR at the reference amplitude $reference"
    }

    set worst ""
    foreach amplitude [lsort -real [dict keys $figures]] {
        set departure [expr {[dict get $figures $amplitude] - $base}]
        if {$worst eq "" || abs($departure) > abs([dict get $worst departure_db])} {
            set worst [dict create span_db [expr {abs($departure)}] amplitude $amplitude departure_db $departure]
        }
    }
    return $worst
}

# The band ends at the first tone more than 3 dB below the lowest tone. When none is, the
# result is only the sweep's highest frequency, a lower bound, and bound reads sweep.
proc sndr::erbw {figures} {
    number_table $figures frequency
    if {[dict size $figures] < 2} {
        fail "an ERBW sweep needs at least two tones"
    }
    set frequencies [lsort -real [dict keys $figures]]
    set floor [expr {[dict get $figures [lindex $frequencies 0]] - 3.0}]

    set previous [lindex $frequencies 0]
    foreach frequency [lrange $frequencies 1 end] {
        set figure [dict get $figures $frequency]
        if {$figure < $floor} {
            set inside [dict get $figures $previous]
            set band [expr {$previous + ($frequency - $previous) * ($inside - $floor) / ($inside - $figure)}]
            return [dict create erbw_khz $band bound drop]
        }
        set previous $frequency
    }
    dict create erbw_khz [expr {double([lindex $frequencies end])}] bound sweep
}

# KEY=SNDR words, or one dict
proc sndr::parse_pairs {words what} {
    if {[llength $words] == 1} {
        set words [lindex $words 0]
    }
    if {[string first = $words] < 0} {
        return $words
    }
    set table {}
    foreach word $words {
        if {![regexp {^([^=]+)=([^=]+)$} $word -> key value]} {
            fail "'$word' is not $what=SNDR"
        }
        if {[string is double -strict $key]} {
            foreach other [dict keys $table] {
                if {$other == $key} {fail "$what $key is given twice"}
            }
        }
        dict set table $key $value
    }
    return $table
}

proc sndr::main {argv} {
    set centre 0
    set cycles ""
    set paths {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            --centre {set argv [lassign $argv centre]}
            --cycles {set argv [lassign $argv cycles]}
            --span {
                if {[llength $argv] < 2} {
                    fail "usage: sndr.tcl --span REFERENCE AMPLITUDE=SNDR ..."
                }
                set result [span [parse_pairs [lrange $argv 1 end] amplitude] [lindex $argv 0]]
                puts [format "sndr_span_db = %.3f" [dict get $result span_db]]
                puts "span_amplitude = [dict get $result amplitude]"
                return
            }
            --erbw {
                set result [erbw [parse_pairs $argv frequency]]
                puts [format "erbw_khz = %.3f" [dict get $result erbw_khz]]
                puts "erbw_bound = [dict get $result bound]"
                return
            }
            default {lappend paths $word}
        }
    }
    if {[llength $paths] != 1} {
        fail "usage: sndr.tcl \[--centre DEG\] \[--cycles K\] RECORD"
    }
    if {$cycles ne "" && (![string is integer -strict $cycles] || $cycles < 1)} {
        fail "--cycles '$cycles' is not a bin number"
    }
    set result [measure_file [lindex $paths 0] $centre $cycles]
    puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
    puts "tone_bin = [dict get $result tone_bin]"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {sndr::main $::argv} message]} {
        puts stderr "sndr: $message"
        exit 1
    }
}
