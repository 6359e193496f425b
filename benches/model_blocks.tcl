# block simulations behind the real-number model, at the corner of the calling command bench

set model_root [file dirname [file dirname [file normalize [info script]]]]

# mismatch samples of the comparator's short offset run and of the held path, the model's draws
# (each held sample serves two draws with their own comparator offsets), and the processes run
# at once
set offset_seeds {1 2 3 4 5}
set model_draws 10
set parallel_runs 4

proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {fail "$name is not set"}
    return $::env($name)
}

proc read_text {path} {
    if {[catch {open $path r} handle]} {fail "cannot read $path"}
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a bench deck with the corner's header and netlist in place of its title line; a seed turns on
# mismatch, and paths in redirect (pairs of path and replacement) are replaced ahead of $ROOT
proc write_deck {folder bench {seed ""} {redirect {}}} {
    global model_root
    file mkdir $folder
    set lines [split [string map [concat $redirect [list {$ROOT} $model_root]] [read_text [file join $model_root benches $bench.sp]]] \n]
    set text "[lindex $lines 0]\n"

    # the first .option seed wins, and the header carries seed 1, so the sample's seed goes ahead of it
    if {$seed ne ""} {append text ".option seed=$seed\n"}
    append text ".include \"[need_env SIGNOFF_HEADER]\"\n"
    if {$seed ne ""} {append text ".param MC_MM_SWITCH=1\n"}
    append text ".include \"[need_env SIGNOFF_NETLIST]\"\n"
    append text [join [lrange $lines 1 end] \n]
    write_text [file join $folder run.sp] $text
    write_text [file join $folder .spiceinit] "set num_threads=1\n"
}

# shell commands, each in its own folder, in batches; every one must exit cleanly
proc run_commands {jobs} {
    global parallel_runs
    for {set first 0} {$first < [llength $jobs]} {incr first [expr {2 * $parallel_runs}]} {
        set pipes {}
        foreach {folder command} [lrange $jobs $first [expr {$first + 2 * $parallel_runs - 1}]] {
            lappend pipes $folder [open "|sh -c {cd '$folder' && $command}" r]
        }
        foreach {folder pipe} $pipes {
            read $pipe
            if {[catch {close $pipe} message]} {fail "failed in $folder: $message"}
        }
    }
}

proc run_decks {folders} {
    set jobs {}
    foreach folder $folders {lappend jobs $folder {exec ngspice -b run.sp > run.log 2>&1}}
    run_commands $jobs
    foreach folder $folders {
        set log [read_text [file join $folder run.log]]
        if {[regexp -line {^(Error.*|.*simulation\(s\) aborted.*|.*Timestep too small.*|error: .*)$} $log line]} {
            fail "ngspice reported '$line' in $folder/run.log"
        }
    }
}

# "name = number" lines of a log, as a dict
proc figures_of {path} {
    set values [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc figure {values name path} {
    if {![dict exists $values $name]} {fail "no $name in $path"}
    return [dict get $values $name]
}

# writes params.txt in folder and returns its path; without samples the comparator's sigma
# and the held path's samples (held.txt) are left out, and without noise the noise run
proc model_parameters {folder {samples 1} {noise 1}} {
    global model_root offset_seeds model_draws
    file mkdir $folder
    set runs [list dac_ratio th_held comp_trip th_lag]
    if {$noise} {lappend runs comp_noise}
    foreach bench $runs {
        write_deck [file join $folder $bench] $bench
    }
    set folders [lmap bench $runs {file join $folder $bench}]
    if {$samples} {
        foreach seed $offset_seeds {
            foreach bench {comp_offset th_lag} {
                set sample [file join $folder ${bench}_seed$seed]
                write_deck $sample $bench $seed
                lappend folders $sample
            }
        }
    }
    run_decks $folders

    # held path: each channel's offset apart from its gain, so that an offset common to I and Q
    # moves the thresholds as it does on transistors
    set log [file join $folder th_lag run.log]
    set nominal_lag [figures_of $log]
    foreach channel {i q} {
        set gain_nominal($channel) [figure $nominal_lag held_gain_$channel $log]
        set offset_nominal($channel) [figure $nominal_lag held_offset_${channel}_mv $log]
    }
    set log [file join $folder th_held run.log]
    set held [figures_of $log]
    set lines {}
    foreach edge {s r} at {f4 f5} {
        foreach level {300 600 900} input {150 300 450} {
            lappend lines "gain_${edge}_$input [expr {([figure $held held_${at}_${level}_mv $log] - $offset_nominal(i)) / $input}]"
        }
    }
    lappend lines "cross_s [expr {([figure $held zero_f4_900_mv $log] - $offset_nominal(q)) / 450.0}]"
    lappend lines "cross_r [expr {([figure $held zero_f5_900_mv $log] - $offset_nominal(q)) / 450.0}]"
    lappend lines "held_offset_i_v [expr {$offset_nominal(i) / 1000.0}]"
    lappend lines "held_offset_q_v [expr {$offset_nominal(q) / 1000.0}]"

    # dac
    set log [file join $folder dac_ratio run.log]
    set dac [figures_of $log]
    foreach name {alpha k_p10 k_m10 k_p07 k_m07 k_p04 k_m04 k_p02 k_m02} {
        lappend lines "$name [figure $dac $name $log]"
    }
    lappend lines "top_offset_v [expr {[figure $dac top_offset_mv $log] / 1000.0}]"

    # comparator: systematic offset from the bisected trip points, sigma from the ramp samples
    set log [file join $folder comp_trip run.log]
    lappend lines "offset_v [expr {[figure [figures_of $log] offset_mv $log] / 1000.0}]"
    if {!$samples} {
        lappend lines "offset_sigma_v 0"
    } else {
        set offsets {}
        foreach seed $offset_seeds {
            set log [file join $folder comp_offset_seed$seed run.log]
            lappend offsets [figure [figures_of $log] offset_mv $log]
        }
        set count [llength $offsets]
        set mean [expr {[tcl::mathop::+ {*}$offsets] / $count}]
        set sum 0.0
        foreach value $offsets {set sum [expr {$sum + ($value - $mean) ** 2}]}
        if {$sum == 0} {fail "the comparator's $count mismatch samples all read [lindex $offsets 0] mV"}
        lappend lines "offset_sigma_v [expr {sqrt($sum / ($count - 1)) / 1000.0}]"
    }
    if {!$noise} {
        lappend lines "noise_vrms 0"
    } else {
        set noise_folder [file join $folder comp_noise]
        if {[catch {exec tclsh [file join $model_root meas comp_noise.tcl] \
                [file join $noise_folder noise.txt] [file join $noise_folder run.log] 2>@1} output]} {
            fail "comp_noise measurement failed: $output"
        }
        write_text [file join $noise_folder post.log] $output
        set log [file join $noise_folder post.log]
        lappend lines "noise_vrms [expr {[figure [figures_of $log] noise_mvrms $log] / 1000.0}]"
    }

    # held path of each draw against the nominal one: offset (V), gain ratio, lag (ns)
    if {$samples} {
        set held {}
        for {set draw 1} {$draw <= $model_draws} {incr draw} {
            set seed [lindex $offset_seeds [expr {($draw - 1) % [llength $offset_seeds]}]]
            set log [file join $folder th_lag_seed$seed run.log]
            set sample [figures_of $log]
            set line $draw
            foreach channel {i q} {
                lappend line [format %.4e [expr {([figure $sample held_offset_${channel}_mv $log] - $offset_nominal($channel)) / 1000.0}]]
            }
            foreach channel {i q} {
                lappend line [format %.7f [expr {[figure $sample held_gain_$channel $log] / $gain_nominal($channel)}]]
            }
            foreach channel {i q} {
                lappend line [figure $sample lag_${channel}_ns $log]
            }
            lappend held $line
        }
        if {[llength [lsort -unique [lmap line $held {lrange $line 1 end}]]] == 1} {
            fail "the held path's [llength $offset_seeds] mismatch samples all read alike"
        }
        write_text [file join $folder held.txt] "[join $held \n]\n"
    }

    set path [file join $folder params.txt]
    write_text $path "[join $lines \n]\n"
    return $path
}

# the model and the control, compiled into folder
proc compile_model {folder top} {
    global model_root
    set binary [file join $folder $top.vvp]
    set sources [list [file join $model_root model $top.sv] [file join $model_root model khuphase_analog.sv]]
    if {$top eq "khuphase_model_tb"} {
        lappend sources [file join $model_root rtl khuphase_ctrl.sv] [file join $model_root rtl khuphase_clock_gate.sv]
    }
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} output]} {
        fail "iverilog failed: $output"
    }
    return $binary
}
