#!/usr/bin/env tclsh
# threshold phases of octant 0 on the reduced deck (both track-and-holds, bias, DAC_Q and its
# comparator) and on the model with the same stimulus and this corner's parameters

source [file join [file dirname [file normalize [info script]]] model_blocks.tcl]

set amplitude_vpp 0.6
# the limit is 2 deg, so each search stops within 1/16 deg of its threshold, as five halvings
# of the window leave it
set window_deg 2.0
set steps 5
set ratios {0.2 0.4 0.7}

# cross codes {E,D,C,B,A} of the positive ratios
array set cross {0.2 00111 0.4 00011 0.7 00001}

# one conversion's first steps with the DAC held at +k; returns the comparator's decision
proc decide_transistor {folder ratio degrees} {
    global amplitude_vpp cross
    set name [format "k%s_%.4f" [string map {. p} $ratio] $degrees]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set radians [expr {$degrees * acos(-1) / 180.0}]
    set i_pin [expr {$amplitude_vpp / 4.0 * cos($radians)}]
    set q_pin [expr {$amplitude_vpp / 4.0 * sin($radians)}]
    set bits [split $cross($ratio) ""]

    set stream [open $deck w]
    puts $stream "* agreement trial, k = $ratio, phase $degrees deg"
    puts $stream ".include \"[need_env SIGNOFF_HEADER]\""
    puts $stream ".include \"[need_env SIGNOFF_NETLIST]\""
    puts $stream "
.param period=83.333n t0=1u
vdd vdd 0 pwl(0 0 100n {vdd})
ibias 0 ibias 1u

vip ip_src 0 {1.2 + $i_pin}
vin in_src 0 {1.2 - $i_pin}
vqp qp_src 0 {1.2 + $q_pin}
vqn qn_src 0 {1.2 - $q_pin}
rip ip_src ip 10k
rin in_src in 10k
rqp qp_src qp 10k
rqn qn_src qn 10k

* control lines from R0 at t0, as the logic drives them
vtrack track_src 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+4*period} {vdd} {t0+4*period+1n} 0)
vthen th_en_src 0 pwl(0 0 {t0} 0 {t0+1n} {vdd})
vcmpen cmp_en_src 0 pwl(0 0 {t0+4*period} 0 {t0+4*period+1n} {vdd})
vrst rst_src 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+4.5*period} {vdd} {t0+4.5*period+1n} 0)
vsmp smp_src 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+5*period} {vdd} {t0+5*period+1n} 0)
vstrobe strobe_src 0 pwl(0 0 {t0+5.5*period} 0 {t0+5.5*period+1n} {vdd} {t0+6*period} {vdd} {t0+6*period+1n} 0)
rtrack track_src track 50
rthen th_en_src th_en 50
rcmpen cmp_en_src cmp_en 50
rrst rst_src rst 50
rsmp smp_src smp 50
rstrobe strobe_src strobe 50
.options klu"
    foreach bit $bits index {4 3 2 1 0} {
        set level [expr {$bit ? "{vdd}" : "0"}]
        puts $stream "vx$index x$index 0 $level"
    }
    puts $stream "
xbias vdd 0 ibias 0 vbn vbp vcm khuphase_bias
xthi vdd 0 ip in track th_en vbn ihp ihn khuphase_th
xthq vdd 0 qp qn track th_en vbn qhp qhn khuphase_th
xdrive vdd 0 rst smp x4 x3 x2 x1 x0 rstg smpn smpp
+ strn_a strp_a crsn_a crsp_a strn_b strp_b crsn_b crsp_b strn_c strp_c crsn_c crsp_c
+ strn_d strp_d crsn_d crsp_d strn_e strp_e crsn_e crsp_e khuphase_dac_drive
xdacq vdd 0 qhp qhn ihp ihn vcm rstg
+ smpn smpp strn_a strp_a crsn_a crsp_a smpn smpp strn_b strp_b crsn_b crsp_b
+ smpn smpp strn_c strp_c crsn_c crsp_c smpn smpp strn_d strp_d crsn_d crsp_d
+ smpn smpp strn_e strp_e crsn_e crsp_e tqp tqn khuphase_dac
xcomp vdd 0 tqp tqn strobe cmp_en vbp out khuphase_comp

* the other DAC and the step-1 comparators load the held pairs
xload_ihp ihp 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xload_ihn ihn 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xload_qhp qhp 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xload_qhn qhn 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.control
save v(out) v(tqp) v(tqn)
tran 1n 1.55u
meas tran decision find v(out) at=1.54u
let strobe_diff = v(tqp) - v(tqn)
meas tran strobe_input find strobe_diff at=1.4583u
let strobe_input_mv = 1000 * strobe_input
print decision
print strobe_input_mv
.endc
.end"
    close $stream

    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed on $deck: $message"
    }
    set text [read [set handle [open $log r]]]
    close $handle
    if {[regexp -line {^(Error|.*simulation\(s\) aborted|.*Timestep too small)} $text line]} {
        fail "ngspice reported '$line' in $log"
    }
    if {![regexp -line {^decision\s*=\s*(\S+)} $text -> level] || ![string is double -strict $level]} {
        fail "no decision in $log"
    }
    if {![regexp -line {^strobe_input_mv\s*=\s*(\S+)} $text -> ::strobe_input($degrees)]
            || ![string is double -strict $::strobe_input($degrees)]} {
        fail "no comparator input at the strobe in $log"
    }
    set supply [need_env SIGNOFF_VDD]
    if {$level > 0.8 * $supply} {return 1}
    if {$level < 0.2 * $supply} {return 0}
    fail "the decision in $log is $level V, neither low nor high"
}

# the same trial on the model: systematic offsets, no noise, as in the transistor deck
proc decide_model {binary params ratio degrees} {
    global amplitude_vpp cross
    if {[catch {exec vvp -n $binary +params=$params +no_noise +code=$cross($ratio) \
            +degrees=$degrees +amplitude=$amplitude_vpp 2>@1} output]} {
        fail "model trial at k = $ratio, $degrees deg failed: $output"
    }
    if {![regexp -line {^decision = ([01])$} $output -> decision]} {
        fail "no decision from the model at k = $ratio, $degrees deg: $output"
    }
    return $decision
}

# k*I > Q holds below the threshold phase, so the comparator falls through it; the bracket is
# halved until it is as narrow as the given number of steps leave the window
proc window_ends {decider ratio} {
    global window_deg
    set ideal [expr {atan($ratio) * 180.0 / acos(-1)}]
    set low [expr {$ideal - $window_deg}]
    set high [expr {$ideal + $window_deg}]
    if {[{*}$decider $ratio $low] != 1 || [{*}$decider $ratio $high] != 0} {
        fail "k = $ratio: the threshold is not within $window_deg deg of [format %.3f $ideal] deg"
    }
    return [list $low $high]
}

proc final_width {} {
    global window_deg steps
    expr {2.0 * $window_deg / 2 ** $steps}
}

proc bisect {decider ratio low high} {
    while {$high - $low > [final_width] * 1.000001} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$decider $ratio $middle]} {set low $middle} else {set high $middle}
    }
    return [expr {($low + $high) / 2.0}]
}

# On transistors the comparator input at the strobe is linear in phase across the window, so the
# window ends give an estimate of the crossing, and two trials half the final width either side of
# it confirm the threshold there. Where they do not, the bisection goes on from the bracket found.
proc locate_transistor {folder ratio} {
    set decider [list decide_transistor $folder]
    lassign [window_ends $decider $ratio] low high
    set at_low $::strobe_input($low)
    set at_high $::strobe_input($high)
    if {$at_low != $at_high} {
        set estimate [expr {$low + ($high - $low) * $at_low / ($at_low - $at_high)}]
        set half [expr {[final_width] / 2.0}]
        foreach trial [list [expr {$estimate - $half}] [expr {$estimate + $half}]] {
            if {$trial <= $low || $trial >= $high} continue
            if {[{*}$decider $ratio $trial]} {set low $trial} else {set high $trial}
        }
    }
    bisect $decider $ratio $low $high
}

proc locate_model {binary params ratio} {
    set decider [list decide_model $binary $params]
    lassign [window_ends $decider $ratio] low high
    bisect $decider $ratio $low $high
}

if {[lindex $argv 0] eq "--ratio"} {
    set ratio [lindex $argv 1]
    set folder [file join [need_env SIGNOFF_DIR] k$ratio]
    file mkdir $folder
    puts [format %.4f [locate_transistor $folder $ratio]]
    exit 0
}

# the three transistor thresholds in parallel processes, the model's meanwhile
set script [file normalize [info script]]
set started [clock milliseconds]
foreach ratio $ratios {
    set pipe($ratio) [open "|tclsh $script --ratio $ratio 2>@1" r]
}

set model_folder [file join [need_env SIGNOFF_DIR] model]
set params [model_parameters $model_folder 0 0]
set binary [compile_model $model_folder khuphase_threshold_tb]
foreach ratio $ratios {
    set model($ratio) [format %.4f [locate_model $binary $params $ratio]]
}

foreach ratio $ratios {
    set output [string trim [read $pipe($ratio)]]
    if {[catch {close $pipe($ratio)} message]} {
        fail "k = $ratio: $output $message"
    }
    set found($ratio) [lindex [split $output \n] end]
    if {![string is double -strict $found($ratio)]} {fail "k = $ratio: no threshold in '$output'"}
}

set error_deg 0.0
foreach ratio $ratios {
    set tag [string map {. ""} $ratio]
    set ideal [expr {atan($ratio) * 180.0 / acos(-1)}]
    puts "threshold_k${tag}_deg = $found($ratio)"
    puts "threshold_k${tag}_shift_deg = [format %.4f [expr {$found($ratio) - $ideal}]]"
    puts "model_threshold_k${tag}_deg = $model($ratio)"
    set error_deg [expr {max($error_deg, abs($model($ratio) - $found($ratio)))}]
}

# both searches end within 1/16 deg of their thresholds
puts "threshold_err_deg = [format %.4f $error_deg]"
puts "bisection_seconds = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
