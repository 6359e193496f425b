package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root meas comp_noise.tcl]
set cases [file join $root tests cases]

# run the measurement, returning exit status and combined output
proc measure {spectrum log} {
    global script cases
    set status [catch {exec [info nameofexecutable] $script \
        [file join $cases $spectrum] [file join $cases $log] 2>@1} output]
    return [list $status $output]
}

proc figure {output} {
    if {![regexp {noise_mvrms = (\S+)} $output -> value]} {
        return "no figure in: $output"
    }
    return $value
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance * $expected}
}

# 1e-7 V/rtHz at the input over gm/(4C) = 100 MHz is 1 mV
test white-density {known white density gives 1 mV} -body {
    lassign [measure comp_noise_white.txt comp_noise_white_log.txt] status output
    list $status [near [figure $output] 1.0 0.002]
} -result {0 1}

# gm and C a quarter band apart: 25 MHz gives 0.5 mV
test narrow-band {bandwidth from gm and C} -body {
    lassign [measure comp_noise_white.txt comp_noise_narrow_log.txt] status output
    list $status [near [figure $output] 0.5 0.002]
} -result {0 1}

test band-edge {bandwidth is printed} -body {
    lassign [measure comp_noise_white.txt comp_noise_white_log.txt] status output
    regexp {noise_bandwidth_hz = (\S+)} $output -> bandwidth
    near $bandwidth 1e8 1e-6
} -result 1

# power density rising linearly to 4e-14 V2/Hz at 10 MHz, flat above
test rising-density {trapezoids of the power density} -body {
    lassign [measure comp_noise_ramp.txt comp_noise_white_log.txt] status output
    list $status [near [figure $output] 1.94936 0.002]
} -result {0 1}

test missing-spectrum {a missing spectrum fails} -body {
    lassign [measure comp_noise_absent.txt comp_noise_white_log.txt] status output
    list $status [string match "*cannot read*" $output]
} -result {1 1}

test missing-log {a missing log fails} -body {
    lassign [measure comp_noise_white.txt comp_noise_absent_log.txt] status output
    list $status [string match "*cannot read*" $output]
} -result {1 1}

test garbled-spectrum {a text line inside the spectrum fails} -body {
    lassign [measure comp_noise_garbled.txt comp_noise_white_log.txt] status output
    list $status [string match "*line 3*" $output]
} -result {1 1}

test cut-line {a spectrum cut within a line fails} -body {
    lassign [measure comp_noise_cut.txt comp_noise_white_log.txt] status output
    list $status [string match "*line 3*" $output]
} -result {1 1}

test nan-density {a density that is not a number fails} -body {
    lassign [measure comp_noise_nan.txt comp_noise_white_log.txt] status output
    list $status [string match "*not a number*" $output]
} -result {1 1}

# the spectrum ends at 50 MHz: past a 25 MHz band, short of a 100 MHz one
test short-spectrum-narrow-band {a spectrum ending past the noise bandwidth is read} -body {
    lassign [measure comp_noise_short.txt comp_noise_narrow_log.txt] status output
    list $status [near [figure $output] 0.5 0.002]
} -result {0 1}

test truncated-spectrum {a spectrum that stops short of the band fails} -body {
    lassign [measure comp_noise_short.txt comp_noise_white_log.txt] status output
    list $status [string match "*short of the noise bandwidth*" $output]
} -result {1 1}

test missing-gm {a log without the pair gm fails} -body {
    lassign [measure comp_noise_white.txt comp_noise_nogm_log.txt] status output
    list $status [string match "*no pair_gm_s*" $output]
} -result {1 1}

cleanupTests
