#!/usr/bin/env tclsh
# control in Icarus: the self-checking bench around the model at typical, and the reset test

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

# the design's own ratios and gains, comparator offsets drawn at the specification's 5 mV sigma and
# noise at its 1.0 mVrms, so the bench needs no block run; one fixed draw with noise on
set design {
    gain_s_150 0.9 gain_s_300 0.9 gain_s_450 0.9 gain_r_150 0.9 gain_r_300 0.9 gain_r_450 0.9
    cross_s 0 cross_r 0 held_offset_i_v 0 held_offset_q_v 0
    alpha 0.85 top_offset_v 0
    k_p10 1 k_m10 -1 k_p07 0.7 k_m07 -0.7 k_p04 0.4 k_m04 -0.4 k_p02 0.2 k_m02 -0.2
    offset_v 0 offset_sigma_v 0.005 noise_vrms 0.001
}
set params [file join $folder params.txt]
set handle [open $params w]
foreach {name value} $design {puts $handle "$name $value"}
close $handle
set draw 1
set noise_seed 11

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc compile {folder name sources} {
    set binary [file join $folder $name.vvp]
    set log [file join $folder $name.compile.log]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources >& $log}]} {
        fail "iverilog of $name failed, see $log"
    }
    return $binary
}

proc simulate {folder name binary arguments} {
    set log [file join $folder $name.log]
    if {[catch {exec vvp -n $binary {*}$arguments >& $log}]} {
        fail "vvp of $name failed, see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {watchdog} $text]} {fail "$name hit its watchdog, see $log"}
    return $text
}

proc figure {text name log} {
    if {[llength [regexp -all -inline -line "^$name = (\\d+)\$" $text]] != 2} {
        fail "no single readable '$name' line in $log"
    }
    regexp -line "^$name = (\\d+)\$" $text -> value
    return $value
}

set rtl [list [file join $root rtl khuphase_ctrl.sv] [file join $root rtl khuphase_clock_gate.sv]]
set logic [compile $folder logic [list [file join $root tb khuphase_logic_tb.sv] [file join $root model khuphase_analog.sv] {*}$rtl]]
set reset [compile $folder reset [list [file join $root tb khuphase_reset_tb.sv] {*}$rtl]]

set logic_log [simulate $folder logic $logic [list +params=$params +draw=$draw +noise_seed=$noise_seed]]
set reset_log [simulate $folder reset $reset {}]

# every line read before any is printed
set figures {}
foreach name {failures checked banded sequence_errors} {
    lappend figures $name [figure $logic_log $name [file join $folder logic.log]]
}
lappend figures reset_unknowns [figure $reset_log reset_unknowns [file join $folder reset.log]]
foreach {name value} $figures {puts "$name = $value"}
