#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "comp_noise: $message"
    exit 1
}

proc finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc read_spectrum {path} {
    set frequencies {}
    set densities {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            fail "$path line $number: expected frequency and density, got '$line'"
        }
        lassign $line frequency density
        if {![finite $frequency] || ![finite $density]} {
            fail "$path line $number: not a number in '$line'"
        }
        if {$density < 0} {
            fail "$path line $number: negative density $density"
        }
        if {[llength $frequencies] > 0 && $frequency <= [lindex $frequencies end]} {
            fail "$path line $number: frequency $frequency does not increase"
        }
        lappend frequencies $frequency
        lappend densities $density
    }
    if {[llength $frequencies] < 2} {
        fail "$path holds fewer than two points"
    }
    return [list $frequencies $densities]
}

# the last value printed under the name, which must be positive
proc log_figure {text name path} {
    set found ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            set found $value
        }
    }
    if {$found eq ""} {
        fail "$path has no $name"
    }
    if {![finite $found] || $found <= 0} {
        fail "$path: $name = $found is not a positive number"
    }
    return $found
}

# trapezoids of the power density from the first point up to the band edge
proc integrate {frequencies densities edge} {
    set total 0.0
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set f0 [lindex $frequencies [expr {$i - 1}]]
        set f1 [lindex $frequencies $i]
        set s0 [expr {[lindex $densities [expr {$i - 1}]] ** 2}]
        set s1 [expr {[lindex $densities $i] ** 2}]
        if {$f1 >= $edge} {
            set s1 [expr {$s0 + ($s1 - $s0) * ($edge - $f0) / ($f1 - $f0)}]
            return [expr {$total + 0.5 * ($s0 + $s1) * ($edge - $f0)}]
        }
        set total [expr {$total + 0.5 * ($s0 + $s1) * ($f1 - $f0)}]
    }
    return $total
}

if {[llength $argv] != 2} {
    fail "usage: comp_noise.tcl SPECTRUM LOG"
}
lassign $argv spectrum_path log_path

lassign [read_spectrum $spectrum_path] frequencies densities
set log [read_file $log_path]
set gm [log_figure $log pair_gm_s $log_path]
set capacitance [log_figure $log latch_cap_f $log_path]

set bandwidth [expr {$gm / (4.0 * $capacitance)}]
if {$bandwidth <= [lindex $frequencies 0]} {
    fail "noise bandwidth $bandwidth Hz is below the spectrum's first point"
}
if {$bandwidth > [lindex $frequencies end]} {
    fail "spectrum ends at [lindex $frequencies end] Hz, short of the noise bandwidth $bandwidth Hz"
}

# the spectrum is referred to the input already
set input_rms [expr {sqrt([integrate $frequencies $densities $bandwidth])}]
puts [format "noise_bandwidth_hz = %.4e" $bandwidth]
puts [format "noise_mvrms = %.4f" [expr {1e3 * $input_rms}]]
