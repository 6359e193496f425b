#!/usr/bin/env tclsh
# crossing corners of the supply and temperature ranges, on top of the sign-off configuration

if {[llength $argv] != 1} {
    puts stderr "usage: crossings.tcl OUTPUT.toml"
    exit 2
}

# name, process, supply, temperature, resistor and capacitor corner ("" keeps the kit's nominal)
set corners {
    {ss_cold_nominal_rc ss 1.62 -40 ""}
    {ff_hot_lowv ff 1.62 85 low}
    {ss_cold_low_rc ss 1.62 -40 low}
    {ff_hot_high_rc ff 1.98 85 high}
    {ff_lowv_high_rc ff 1.62 85 high}
}

set text "include = \"signoff/khuphase.toml\"\n"
foreach corner $corners {
    lassign $corner name process vdd temp rc
    append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
    if {$rc ne ""} {
        append text "res = \"$rc\"\ncap = \"$rc\"\n"
    }
}

file mkdir [file dirname [lindex $argv 0]]
set stream [open [lindex $argv 0] w]
puts -nonewline $stream $text
close $stream
