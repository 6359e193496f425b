#!/usr/bin/env tclsh
# writes the sndr and linearity records of tests/cases; run from the project root

set pi [expr {acos(-1.0)}]

proc ideal_code {phase} {
    set phase [expr {$phase - 360.0 * floor($phase / 360.0)}]
    expr {int(floor($phase / 11.25)) % 32}
}

# the control's own edges, atan 0.2, 0.4 and 0.7 from the octant's axis, mirrored in odd octants
proc edge_code {phase} {
    set phase [expr {$phase - 360.0 * floor($phase / 360.0)}]
    set octant [expr {int(floor($phase / 45.0)) % 8}]
    set inside [expr {$phase - 45.0 * $octant}]
    if {$octant % 2} {set inside [expr {45.0 - $inside}]}
    set exceeded 0
    foreach k {0.2 0.4 0.7} {
        if {$inside > atan($k) * 180.0 / acos(-1.0)} {incr exceeded}
    }
    expr {4 * $octant + ($octant % 2 ? 3 - $exceeded : $exceeded)}
}

proc tone {amplitude centre cycles count} {
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {$centre + $amplitude * 180.0 * cos(2.0 * $::pi * $cycles * $n / 2048.0)}]
        lappend codes [ideal_code $phase]
    }
    return $codes
}

# points at the middle of equal steps over whole turns
proc ramp {quantizer turns count} {
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        lappend codes [$quantizer [expr {360.0 * $turns * ($n + 0.5) / $count}]]
    }
    return $codes
}

proc record {name about lines} {
    set stream [open tests/cases/$name w]
    puts $stream "# written by tests/cases/make_sndr_records.tcl"
    puts $stream "# $about"
    puts $stream [join $lines \n]
    close $stream
}

# tones
set full [tone 0.95 0 127 2048]
record sndr_ideal_0.txt "ideal 5-bit quantizer, 0.95 pi cos(2 pi 127 n / 2048) centred on 0 degrees" $full
record sndr_ideal_180.txt "ideal 5-bit quantizer, 0.95 pi cos(2 pi 127 n / 2048) centred on 180 degrees" \
    [tone 0.95 180 127 2048]
record sndr_half_0.txt "ideal 5-bit quantizer, 0.475 pi cos(2 pi 127 n / 2048) centred on 0 degrees" \
    [tone 0.475 0 127 2048]
record sndr_short.txt "the centre-0 tone cut to 2000 codes" [lrange $full 0 1999]
record sndr_noncoherent.txt "ideal 5-bit quantizer, 0.95 pi cos(2 pi 127.3 n / 2048) centred on 0 degrees" \
    [tone 0.95 0 127.3 2048]
record sndr_garbled.txt "the centre-0 tone with line 1000 of the file garbled" \
    [lreplace $full 997 997 "1O"]
record sndr_out_of_range.txt "the centre-0 tone with a code of 32 on line 503 of the file" \
    [lreplace $full 500 500 32]

# ramps
record ramp_ideal.txt "ideal 5-bit quantizer, 2 turns in 4096 equal steps" [ramp ideal_code 2 4096]
record ramp_edges.txt "edges at atan 0.2, 0.4 and 0.7 in each octant, mirrored in odd octants, 1 turn in 8192 equal steps" \
    [ramp edge_code 1 8192]
record ramp_missing.txt "ideal 5-bit quantizer, 2 turns in 4096 equal steps, code 13 read as 12" \
    [lmap code [ramp ideal_code 2 4096] {expr {$code == 13 ? 12 : $code}}]
record ramp_short.txt "ideal 5-bit quantizer, 1 turn in 1024 equal steps" [ramp ideal_code 1 1024]
record ramp_garbled.txt "ideal 5-bit quantizer, 2 turns in 4096 equal steps, line 2051 of the file garbled" \
    [lreplace [ramp ideal_code 2 4096] 2048 2048 "12.5"]
