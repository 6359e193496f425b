package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas sndr.tcl]

proc counting {count} {
    set list {}
    for {set n 0} {$n < $count} {incr n} {lappend list $n}
    return $list
}

proc case {name} {
    file join $::root tests cases $name
}

proc script {args} {
    exec tclsh [file join $::root meas sndr.tcl] {*}$args
}

# expected result "VALUE TOLERANCE"
proc within {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch within within

proc figure {name args} {
    format %.4f [dict get [sndr::measure_file [case $name] {*}$args] sndr_db]
}

# SNDR of the ideal quantizer on one densely sampled cycle, by the fundamental's own
# correlation and the record's variance, with no FFT
proc dense_sndr {amplitude centre {points 65536}} {
    set pi [expr {acos(-1.0)}]
    set sum 0.0
    set squares 0.0
    set cosine 0.0
    set sine 0.0
    for {set n 0} {$n < $points} {incr n} {
        set angle [expr {2.0 * $pi * ($n + 0.5) / $points}]
        set phase [expr {$centre + $amplitude * 180.0 * cos($angle)}]
        set phase [expr {$phase - 360.0 * floor($phase / 360.0)}]
        set code [expr {int(floor($phase / 11.25)) % 32}]
        set read [expr {($code + 0.5) * 11.25 - $centre}]
        set read [expr {$read - 360.0 * floor(($read + 180.0) / 360.0)}]
        set sum [expr {$sum + $read}]
        set squares [expr {$squares + $read * $read}]
        set cosine [expr {$cosine + $read * cos($angle)}]
        set sine [expr {$sine + $read * sin($angle)}]
    }
    set tone [expr {2.0 * (($cosine / $points) ** 2 + ($sine / $points) ** 2)}]
    set total [expr {$squares / $points - ($sum / $points) ** 2}]
    expr {10.0 * log10($tone / ($total - $tone))}
}

set dense_full [dense_sndr 0.95 0]
set dense_half [dense_sndr 0.475 0]

# phase of a code
test phase-1 {codes read about 0 degrees, wrapped} -body {
    sndr::phases {0 15 16 31}
} -result {5.625 174.375 -174.375 -5.625}

test phase-2 {codes read about 180 degrees, wrapped} -body {
    sndr::phases {0 15 16 31} 180
} -result {-174.375 -5.625 5.625 174.375}

test phase-3 {a centre of -90 degrees wraps the other way} -body {
    sndr::phases {0 7 8 23 31} -90
} -result {95.625 174.375 -174.375 -5.625 84.375}

# fft
test fft-1 {a cosine in bin 3 of 16 points lands in bins 3 and 13 only} -body {
    set real [lmap n [counting 16] {expr {cos(2.0 * acos(-1.0) * 3 * $n / 16)}}]
    lassign [sndr::fft $real [lrepeat 16 0.0]] real imag
    lmap x $real y $imag {expr {round(1e9 * hypot($x, $y)) / 1e9}}
} -result {0.0 0.0 0.0 8.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 8.0 0.0 0.0}

test fft-2 {a sine in bin 1 of 8 points gives -4j in bin 1} -body {
    set real [lmap n {0 1 2 3 4 5 6 7} {expr {sin(2.0 * acos(-1.0) * $n / 8)}}]
    lassign [sndr::fft $real [lrepeat 8 0.0]] real imag
    list [expr {round([lindex $real 1] * 1e9) / 1e9}] [expr {round([lindex $imag 1] * 1e9) / 1e9}]
} -result {0.0 -4.0}

test fft-3 {the one-sided spectrum keeps a tone's mean square} -body {
    set values [lmap n [counting 64] {expr {3.0 * cos(2.0 * acos(-1.0) * 5 * $n / 64) + 1.0}}]
    set power [sndr::spectrum $values]
    format "%.6f %.6f" [lindex $power 0] [lindex $power 5]
} -result {1.000000 4.500000}

# ideal quantizer
# The 31.4 dB figure is 6.02 x 5 + 1.76 dB less 0.45 dB for the 0.95 pi tone, with the noise
# taken as LSB^2/12. The ideal quantizer on this tone reads 31.14 dB, because its noise is 0.33 dB
# above LSB^2/12, so ideal-1 and ideal-2 fail and ideal-3 to ideal-5 hold the exact figure.
test ideal-1 {the ideal quantizer reads 31.4 dB within 0.1 dB, tone centred on 0} -body {
    figure sndr_ideal_0.txt
} -match within -result {31.4 0.1}

test ideal-2 {the ideal quantizer reads 31.4 dB within 0.1 dB, tone centred on 180, --centre 180} -body {
    figure sndr_ideal_180.txt 180
} -match within -result {31.4 0.1}

test ideal-3 {the tone centred on 0 reads the dense reference within 0.05 dB} -body {
    expr {[figure sndr_ideal_0.txt] - $dense_full}
} -match within -result {0 0.05}

test ideal-4 {the tone centred on 180 reads the dense reference within 0.05 dB} -body {
    expr {[figure sndr_ideal_180.txt 180] - $dense_full}
} -match within -result {0 0.05}

test ideal-5 {the dense reference of the 0.95 pi tone} -body {
    set dense_full
} -match within -result {31.14 0.01}

test ideal-6 {both records put the tone in bin 127} -body {
    list [dict get [sndr::measure_file [case sndr_ideal_0.txt]] tone_bin] \
        [dict get [sndr::measure_file [case sndr_ideal_180.txt] 180] tone_bin]
} -result {127 127}

# No shift by 180 degrees. With it a tone centred on 0 gains a 180-degree square wave, whose
# third harmonic outgrows the tone, so the figure falls below 0 dB.
test shift-1 {the tone centred on 0 does not read as it would with a shift by 180 degrees} -body {
    set codes [sndr::read_codes [case sndr_ideal_0.txt]]
    set shifted [dict get [sndr::sndr_of [lmap code $codes {expr {($code + 0.5) * 11.25 - 180.0}}]] sndr_db]
    set read [dict get [sndr::measure $codes] sndr_db]
    list [expr {$shifted < 0.0}] [expr {$read - $shifted > 30.0}]
} -result {1 1}

test shift-2 {read with the wrong centre, the tone takes the shifted figure} -body {
    format %.3f [dict get [sndr::measure_file [case sndr_ideal_0.txt] 180] sndr_db]
} -result {-2.181}

test shift-3 {read with the wrong centre and --cycles 127, the record fails} -body {
    script --centre 180 --cycles 127 [case sndr_ideal_0.txt]
} -returnCodes error -match glob -result {*largest bin is 381, not the 127 cycles expected*}

# half amplitude
# Halving the tone takes 6.02 dB off its power, while the quantization noise of a tone over
# 8 codes and one over 15 codes each depart from LSB^2/12 by up to about 0.6 dB, here in
# opposite directions, so the drop is held to 6 dB within 1 dB.
test half-1 {the half-amplitude tone reads about 6 dB less} -body {
    expr {[figure sndr_ideal_0.txt] - [figure sndr_half_0.txt]}
} -match within -result {6.0 1.0}

test half-2 {the half-amplitude tone reads the dense reference within 0.05 dB} -body {
    expr {[figure sndr_half_0.txt] - $dense_half}
} -match within -result {0 0.05}

# records that must fail
test record-1 {a record shorter than 2048 codes fails} -body {
    script [case sndr_short.txt]
} -returnCodes error -match glob -result {*sndr_short.txt: the record holds 2000 codes, fewer than the 2048*}

test record-2 {a garbled line fails, naming file and line} -body {
    script [case sndr_garbled.txt]
} -returnCodes error -match glob -result {*line 1000 of *sndr_garbled.txt holds '1O', which is not a code*}

test record-3 {a code outside 0 to 31 fails, naming file and line} -body {
    script [case sndr_out_of_range.txt]
} -returnCodes error -match glob -result {*line 503 of *sndr_out_of_range.txt holds '32', which is not a code*}

test record-4 {a tone 127.3 cycles in 2048 points fails as not coherent} -body {
    script [case sndr_noncoherent.txt]
} -returnCodes error -match glob -result {*bin 128 holds 18.* % of the power of the tone in bin 127, so the record is not coherent*}

test record-5 {a missing record fails} -body {
    script [case sndr_no_such_record.txt]
} -returnCodes error -match glob -result {*no record at *sndr_no_such_record.txt*}

test record-6 {a record of 3000 codes is not a power of two} -body {
    sndr::measure [lrepeat 3000 3]
} -returnCodes error -match glob -result {*3000 codes, which is not a power of two}

test record-7 {a record without a tone fails} -body {
    sndr::measure [lrepeat 2048 3]
} -returnCodes error -result {the record holds no tone}

test record-8 {the reader names the garbled line} -body {
    sndr::read_codes [case sndr_garbled.txt]
} -returnCodes error -match glob -result {line 1000 of *}

# coherence
test coherence-1 {tones 0.3 bin off fail wherever they sit} -body {
    set failures 0
    foreach cycles {5.3 127.3 126.7 300.3 600.7 1000.3} {
        set values {}
        for {set n 0} {$n < 2048} {incr n} {
            lappend values [expr {171.0 * cos(2.0 * acos(-1.0) * $cycles * $n / 2048)}]
        }
        if {[catch {sndr::sndr_of $values} message] && [string match {*not coherent} $message]} {
            incr failures
        }
    }
    set failures
} -result 6

# With 3 degrees rms of noise a coherent quantized tone reads about 28.5 dB and leaves its
# neighbours near -56 dB of the tone, far under the 1 % that fails a record.
test coherence-2 {coherent quantized tones pass at every bin of a sweep, with noise} -body {
    expr {srand(7)}
    set passed 0
    foreach cycles {1 3 127 255 511 767 1023} {
        set codes {}
        for {set n 0} {$n < 2048} {incr n} {
            set noise [expr {6.0 * (rand() + rand() + rand() - 1.5)}]
            set phase [expr {171.0 * cos(2.0 * acos(-1.0) * $cycles * $n / 2048) + $noise}]
            lappend codes [expr {int(floor(($phase - 360.0 * floor($phase / 360.0)) / 11.25)) % 32}]
        }
        set values [sndr::phases $codes]
        set power [sndr::spectrum $values]
        set result [sndr::sndr_of $values $cycles]
        set share 0.0
        foreach bin [list [expr {$cycles - 1}] [expr {$cycles + 1}]] {
            if {$bin >= 1} {
                set share [expr {max($share, [lindex $power $bin] / [lindex $power $cycles])}]
            }
        }
        if {$share < 1e-4 && [dict get $result sndr_db] > 27.0} {incr passed}
    }
    set passed
} -result 7

test cycles-1 {--cycles 127 is met} -body {
    script --cycles 127 [case sndr_ideal_0.txt]
} -match glob -result {sndr_db = 31.1*tone_bin = 127}

test cycles-2 {--cycles 255 is not met} -body {
    script --cycles 255 [case sndr_ideal_0.txt]
} -returnCodes error -match glob -result {*largest bin is 127, not the 255 cycles expected*}

test main-1 {the command prints the figure and the tone's bin} -body {
    script [case sndr_ideal_0.txt]
} -result "sndr_db = [format %.3f [figure sndr_ideal_0.txt]]\ntone_bin = 127"

test main-2 {2048 points take well under a second} -body {
    set codes [sndr::read_codes [case sndr_ideal_0.txt]]
    set start [clock milliseconds]
    sndr::measure $codes
    expr {[clock milliseconds] - $start < 500}
} -result 1

# span
test span-1 {the worst departure, amplitudes in ascending order} -body {
    set result [sndr::span {300 24.1 450 25.0 600 27.3 900 27.9} 600]
    list [format %.3f [dict get $result span_db]] [dict get $result amplitude]
} -result {3.200 300}

test span-2 {the worst departure, amplitudes in descending order} -body {
    set result [sndr::span {900 27.9 600 27.3 450 25.0 300 24.1} 600]
    list [format %.3f [dict get $result span_db]] [dict get $result amplitude]
} -result {3.200 300}

test span-3 {a worst departure above the reference amplitude and SNDR, in both orders} -body {
    set up [sndr::span {300 26.9 450 27.0 600 27.3 900 31.0} 600]
    set down [sndr::span {900 31.0 600 27.3 450 27.0 300 26.9} 600]
    list [format %.3f [dict get $up span_db]] [dict get $up amplitude] \
        [format %.3f [dict get $down span_db]] [dict get $down amplitude]
} -result {3.700 900 3.700 900}

test span-4 {a worst departure above the reference amplitude and below its SNDR, in both orders} -body {
    set up [sndr::span {300 29.5 600 27.3 900 22.8} 600]
    set down [sndr::span {900 22.8 600 27.3 300 29.5} 600]
    list [format %.3f [dict get $up span_db]] [dict get $up amplitude] [format %.3f [dict get $up departure_db]] \
        [format %.3f [dict get $down span_db]] [dict get $down amplitude]
} -result {4.500 900 -4.500 4.500 900}

test span-5 {a worst departure below the reference amplitude and above its SNDR} -body {
    set result [sndr::span {900 26.0 300 29.9 600 27.3} 600]
    list [format %.3f [dict get $result span_db]] [dict get $result amplitude] [format %.3f [dict get $result departure_db]]
} -result {2.600 300 2.600}

test span-6 {a missing reference amplitude fails} -body {
    sndr::span {300 24.1 450 25.0 900 27.9} 600
} -returnCodes error -result {no SNDR at the reference amplitude 600}

test span-7 {the command takes AMPLITUDE=SNDR words} -body {
    script --span 600 900=27.9 300=24.1 600=27.3 450=25.0
} -result "sndr_span_db = 3.200\nspan_amplitude = 300"

test span-8 {the command takes a dict} -body {
    script --span 600 {300 26.9 600 27.3 900 31.0}
} -result "sndr_span_db = 3.700\nspan_amplitude = 900"

test span-9 {the command fails without the reference amplitude} -body {
    script --span 600 300=24.1 900=27.9
} -returnCodes error -match glob -result {*no SNDR at the reference amplitude 600*}

# erbw
# The lowest tone reads 31.4 dB, so the band ends at 28.4 dB, between 250 kHz (29.9 dB) and
# 500 kHz (27.4 dB), 1.5 / 2.5 of the way, at 400 kHz.
test erbw-1 {the band edge is interpolated in frequency} -body {
    set result [sndr::erbw {62.01 31.4 124.02 31.0 250 29.9 500 27.4 1000 20.0}]
    list [format %.3f [dict get $result erbw_khz]] [dict get $result bound]
} -result {400.000 drop}

test erbw-2 {tones in any order, and a later recovery does not extend the band} -body {
    set result [sndr::erbw {1000 31.0 250 29.9 62.01 31.4 500 27.4 124.02 31.0}]
    list [format %.3f [dict get $result erbw_khz]] [dict get $result bound]
} -result {400.000 drop}

test erbw-3 {a drop of exactly 3 dB stays in the band, and a rise never ends it} -body {
    set result [sndr::erbw {100 30.0 200 27.0 300 34.0 400 25.0}]
    list [format %.3f [dict get $result erbw_khz]] [dict get $result bound]
} -result {377.778 drop}

test erbw-4 {without a drop the figure is the highest tone, bounded by the sweep} -body {
    set result [sndr::erbw {62.01 31.4 250 30.9 500 29.1}]
    list [format %.3f [dict get $result erbw_khz]] [dict get $result bound]
} -result {500.000 sweep}

test erbw-5 {the command prints the band and its bound} -body {
    script --erbw 62.01=31.4 250=29.9 500=27.4
} -result "erbw_khz = 400.000\nerbw_bound = drop"

test erbw-6 {one tone is no sweep} -body {
    sndr::erbw {62.01 31.4}
} -returnCodes error -result {an ERBW sweep needs at least two tones}

cleanupTests
