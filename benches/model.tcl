#!/usr/bin/env tclsh
# real-number model at this corner: parameters from the block decks, then long code records
# With --nominal it runs the nominal block decks alone and the specified tone on draw 0 (the
# systematic offsets, the nominal held path and noise), a short run for a circuit fault's rerun.

source [file join [file dirname [file normalize [info script]]] model_blocks.tcl]
source [file join $model_root meas sndr.tcl]
source [file join $model_root meas linearity.tcl]

set points 2048
set tone_cycles 127
set amplitudes {200 300 450 600 750 900}
set reference_amplitude 600
set span_amplitudes {300 450 600 750 900}

# coherent tones to 450 kHz: odd cycle counts in 2048 points at 1 MS/s
set erbw_cycles {127 205 307 409 511 615 717 819 921}

# fixed offset draws of the four comparators, each with its own noise seed
set draws {}
for {set draw 1} {$draw <= $model_draws} {incr draw} {lappend draws $draw}

set ramp_points 8192
set ramp_turns 2

# the tone sweep rests on each channel's track-mode lag, so it runs on the draws whose held
# samples differ
set sweep_draws [lrange $draws 0 [llength $offset_seeds]-1]

set nominal [expr {[lindex $argv 0] eq "--nominal"}]
if {$nominal} {
    set amplitudes [list $reference_amplitude]
    set span_amplitudes {}
    set erbw_cycles [list $tone_cycles]
    set draws {0}
    set sweep_draws {0}
}

proc sndr_of {path cycles} {
    if {[catch {sndr::measure_file $path 0 $cycles} result]} {fail "sndr: $result"}
    return [dict get $result sndr_db]
}

proc print_parameters {path} {
    foreach line [split [string trim [read_text $path]] \n] {
        lassign $line name value
        puts "param_$name = $value"
    }
}

set folder [need_env SIGNOFF_DIR]
set params [model_parameters [file join $folder blocks] [expr {!$nominal}]]
set held [file join $folder blocks held.txt]
set held_option [expr {$nominal ? "" : "+held=$held"}]
set binary [compile_model $folder khuphase_model_tb]

# one plan a draw, run in parallel batches
set records [file join $folder records]
file mkdir $records
set plans {}
foreach draw $draws {
    set plan {}
    foreach amplitude $amplitudes {
        lappend plan "tone $draw $amplitude $tone_cycles $points [file join $records d${draw}_a${amplitude}.txt]"
    }
    foreach cycles $erbw_cycles {
        if {$cycles == $tone_cycles || $draw ni $sweep_draws} continue
        lappend plan "tone $draw $reference_amplitude $cycles $points [file join $records d${draw}_c${cycles}.txt]"
    }
    if {!$nominal && $draw == [lindex $draws 0]} {
        lappend plan "ramp 0 $reference_amplitude $ramp_turns $ramp_points [file join $records ramp.txt]"
    }
    set path [file join $folder plan_$draw.txt]
    write_text $path "[join $plan \n]\n"
    lappend plans $draw $path
}
set jobs {}
foreach {draw path} $plans {
    set noise_seed [expr {100 + $draw}]
    lappend jobs $folder "exec vvp -n $binary +params=$params $held_option +plan=$path +draw=$draw +noise_seed=$noise_seed > model_$draw.log 2>&1"
}
run_commands $jobs
foreach draw $draws {
    set log [read_text [file join $folder model_$draw.log]]
    if {![regexp -line {^khuphase_model_tb: done$} $log] || [regexp -nocase {error|fatal} $log]} {
        fail "model run of draw $draw did not finish cleanly, see model_$draw.log"
    }
}

# sndr of every record
foreach draw $draws {
    foreach amplitude $amplitudes {
        set sndr($draw,$amplitude) [sndr_of [file join $records d${draw}_a${amplitude}.txt] $tone_cycles]
    }
    foreach cycles $erbw_cycles {
        if {$cycles == $tone_cycles} {
            set tone($draw,$cycles) $sndr($draw,$reference_amplitude)
        } elseif {$draw in $sweep_draws} {
            set tone($draw,$cycles) [sndr_of [file join $records d${draw}_c${cycles}.txt] $cycles]
        }
    }
}

if {$nominal} {
    puts "sndr_db = [format %.3f $sndr(0,$reference_amplitude)]"
    print_parameters $params
    exit 0
}

# worst draw of each figure
set sndr_db Inf
set span_db 0.0
set span_wide_db 0.0
set erbw_khz Inf
foreach draw $draws {
    set wide {}
    foreach amplitude $amplitudes {dict set wide $amplitude $sndr($draw,$amplitude)}
    set narrow [dict filter $wide script {amplitude figure} {expr {$amplitude in $span_amplitudes}}]
    if {[catch {
        set span_db [expr {max($span_db, [dict get [sndr::span $narrow $reference_amplitude] span_db])}]
        set span_wide_db [expr {max($span_wide_db, [dict get [sndr::span $wide $reference_amplitude] span_db])}]
    } message]} {
        fail "draw $draw: $message"
    }
    set sndr_db [expr {min($sndr_db, $sndr($draw,$reference_amplitude))}]
    if {$draw ni $sweep_draws} continue
    set sweep {}
    foreach cycles $erbw_cycles {dict set sweep [expr {$cycles * 1000.0 / $points}] $tone($draw,$cycles)}
    if {[catch {sndr::erbw $sweep} band]} {fail "draw $draw: $band"}
    if {[dict get $band erbw_khz] < $erbw_khz} {
        set erbw_khz [dict get $band erbw_khz]
        set erbw_bound [dict get $band bound]
    }
}
if {[catch {linearity::measure_file [file join $records ramp.txt]} linear]} {fail "linearity: $linear"}

puts "sndr_db = [format %.3f $sndr_db]"
puts "sndr_span_db = [format %.3f $span_db]"
puts "sndr_span_wide_db = [format %.3f $span_wide_db]"

# a band that reaches the last tone is bounded by the sweep, not by the converter
puts "erbw_khz = [format %.1f $erbw_khz]"
puts "erbw_reaches_sweep_end = [expr {$erbw_bound eq "sweep"}]"
puts "dnl_max_lsb = [format %.4f [dict get $linear dnl_max_lsb]]"
puts "inl_max_lsb = [format %.4f [dict get $linear inl_max_lsb]]"
foreach amplitude $amplitudes {
    set worst Inf
    foreach draw $draws {set worst [expr {min($worst, $sndr($draw,$amplitude))}]}
    puts "sndr_${amplitude}mvpp_db = [format %.3f $worst]"
}
foreach cycles $erbw_cycles {
    set worst Inf
    foreach draw $sweep_draws {set worst [expr {min($worst, $tone($draw,$cycles))}]}
    puts "sndr_[expr {round($cycles * 1000.0 / $points)}]khz_db = [format %.3f $worst]"
}

print_parameters $params

# held path of the draws: largest offset, gain departure and I-to-Q lag difference
set offset_max 0.0
set gain_max 0.0
set skew_max 0.0
foreach line [split [string trim [read_text $held]] \n] {
    lassign $line draw offset_i offset_q gain_i gain_q lag_i lag_q
    set offset_max [expr {max($offset_max, abs($offset_i), abs($offset_q))}]
    set gain_max [expr {max($gain_max, abs($gain_i - 1), abs($gain_q - 1))}]
    set skew_max [expr {max($skew_max, abs($lag_i - $lag_q))}]
}
set log [file join $folder blocks th_lag run.log]
set lag_ns [figure [figures_of $log] lag_i_ns $log]
puts "held_offset_max_mv = [format %.3f [expr {1000 * $offset_max}]]"
puts "held_gain_error_max = [format %.6f $gain_max]"
puts "held_lag_ns = [format %.3f $lag_ns]"
puts "held_skew_max_ns = [format %.4f $skew_max]"
