#!/usr/bin/env tclsh
# datasheet plots from one model run at every corner: tclsh doc/plots.tcl RUN_FOLDER OUT_FOLDER
# (RUN_FOLDER holds a folder a corner, as signoff sim signoff/khuphase.toml model leaves them)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_blocks.tcl]
source [file join $root meas sndr.tcl]

set corners {tt ss_cold ff_hot}
set spectrum_record d1_a600.txt
set ramp_turns 2

# a record of codes, checked as the SNDR script checks it
proc codes_of {path} {
    if {[catch {sndr::read_codes $path} codes]} {fail $codes}
    return $codes
}

# "name = number" lines of a corner's command log
proc figures {folder} {
    set log [file join $folder command.log]
    set values [figures_of $log]
    figure $values sndr_db $log
    return $values
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} output]} {fail "gnuplot: $output"}
}

lassign $argv run out
if {$run eq "" || $out eq ""} {fail "usage: plots.tcl RUN_FOLDER OUT_FOLDER"}
set data [file join $run plots]
file mkdir $data
set style "set terminal pngcairo size 640,400 font 'sans,10' noenhanced\nset grid\n"

# codes against input phase, first turn of the slow ramp at typical
set codes [codes_of [file join $run tt records ramp.txt]]
set ramp_points [llength $codes]
set lines {}
for {set n 0} {$n < $ramp_points / $ramp_turns} {incr n} {
    lappend lines "[expr {360.0 * $ramp_turns * ($n + 0.5) / $ramp_points}] [lindex $codes $n]"
}
write_text [file join $data codes.txt] "[join $lines \n]\n"
gnuplot "$style
set output '[file join $out plot_codes.png]'
set xlabel 'input phase (deg)'
set ylabel 'code'
set xrange \[0:360\]
set xtics 45
set yrange \[-0.5:31.5\]
set ytics 4
plot '[file join $data codes.txt]' with steps lw 1.5 title 'model, tt, 600 mVpp'"

# spectrum of the phase at 600 mVpp, first offset draw at typical
set values [sndr::phases [codes_of [file join $run tt records $spectrum_record]]]
set power [sndr::spectrum $values]
set tone [tcl::mathfunc::max {*}[lrange $power 1 end]]
set lines {}
set bin 0
foreach value $power {
    if {$bin > 0} {
        lappend lines "[expr {$bin * 1000.0 / [llength $values]}] [expr {10.0 * log10(max($value, 1e-30) / $tone)}]"
    }
    incr bin
}
write_text [file join $data spectrum.txt] "[join $lines \n]\n"
gnuplot "$style
set output '[file join $out plot_spectrum.png]'
set xlabel 'frequency (kHz)'
set ylabel 'power (dB relative to the tone)'
set xrange \[0:500\]
set yrange \[-100:5\]
set key top right opaque
plot '[file join $data spectrum.txt]' using 1:(-100):(0):(\$2 + 100) with vectors nohead lw 1 title 'model, tt, 600 mVpp, 62.01 kHz phase tone'"

# sndr against amplitude and tone frequency, worst draw at each corner
set amplitude_plot {}
set frequency_plot {}
foreach corner $corners {
    set values [figures [file join $run $corner]]
    set lines {}
    foreach name [dict keys $values sndr_*mvpp_db] {
        regexp {sndr_(\d+)mvpp_db} $name -> amplitude
        lappend lines "$amplitude [dict get $values $name]"
    }
    write_text [file join $data amplitude_$corner.txt] "[join [lsort -real -index 0 $lines] \n]\n"
    lappend amplitude_plot "'[file join $data amplitude_$corner.txt]' with linespoints title '$corner'"
    set lines {}
    foreach name [dict keys $values sndr_*khz_db] {
        regexp {sndr_(\d+)khz_db} $name -> frequency
        lappend lines "$frequency [dict get $values $name]"
    }
    write_text [file join $data frequency_$corner.txt] "[join [lsort -real -index 0 $lines] \n]\n"
    lappend frequency_plot "'[file join $data frequency_$corner.txt]' with linespoints title '$corner'"
}
gnuplot "$style
set output '[file join $out plot_sndr_amplitude.png]'
set key bottom right
set xlabel 'input amplitude (mVpp differential)'
set ylabel 'SNDR (dB), worst of ten offset draws'
set yrange \[20:33\]
plot [join $amplitude_plot {, }], 28 with lines dt 2 lc rgb 'gray' title 'specification, 600 mVpp'"
gnuplot "$style
set output '[file join $out plot_sndr_frequency.png]'
set key bottom right
set xlabel 'phase tone frequency (kHz)'
set ylabel 'SNDR (dB), worst of ten offset draws'
set yrange \[20:33\]
plot [join $frequency_plot {, }]"

foreach name {plot_codes plot_spectrum plot_sndr_amplitude plot_sndr_frequency} {
    set path [file join $out $name.png]
    if {![file exists $path] || [file size $path] > 100000} {fail "$path is missing or over 100 kB"}
}
