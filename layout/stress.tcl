# usage: tclsh layout/stress.tcl EXTRACTED STRESS OUT
# Adds the drawn sa, sb and sd of every MOS finger, as the layout script wrote them, to the
# netlist that Magic extracted. Fingers named by their nets (in any case) take the devices with
# those nets, lone fingers the rest of their size, and every device must be taken exactly once.

lassign $argv extracted stressfile out
if {$out eq ""} {
    puts stderr "usage: tclsh layout/stress.tcl EXTRACTED STRESS OUT"
    exit 2
}

proc fail {message} {
    puts stderr "stress: $message"
    exit 1
}

proc readlines {path} {
    if {[catch {open $path} channel]} {fail "cannot read $path"}
    set lines [split [read -nonewline $channel] \n]
    close $channel
    return $lines
}

proc same {a b} {expr {abs($a - $b) < 1e-6}}

# MOS devices of the extracted netlist: index, model, w, l, gate and the two strips
set lines [readlines $extracted]
set devices {}
for {set i 0} {$i < [llength $lines]} {incr i} {
    set line [lindex $lines $i]
    if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__([np]fet_\S+)\s(.*)$} $line -> drain gate source model rest]} {
        continue
    }
    if {[regexp {\m(sa|sb|sd)=} $rest]} {fail "device already carries stress: $line"}
    if {![regexp {\mw=(\S+)} $rest -> w] || ![regexp {\ml=(\S+)} $rest -> l]} {fail "no w or l: $line"}
    lappend devices [list $i $model $w $l [string tolower $gate] [lsort [string tolower [list $drain $source]]]]
}
if {![llength $devices]} {fail "no MOS device in $extracted"}

# named fingers first, then lone ones
set entries {}
foreach line [readlines $stressfile] {
    if {[llength $line] != 9} {fail "garbled line in $stressfile: $line"}
    lassign $line model w l sa sb sd gate strip1 strip2
    foreach value [list $w $l $sa $sb $sd] {
        if {![string is double -strict $value]} {fail "garbled line in $stressfile: $line"}
    }
    lappend entries [list [expr {$gate eq "-"}] $model $w $l $sa $sb $sd [string tolower $gate] [lsort [string tolower [list $strip1 $strip2]]]]
}
if {![llength $entries]} {fail "no finger in $stressfile"}
set entries [lsort -integer -index 0 $entries]

array set taken {}
foreach entry $entries {
    lassign $entry lone model w l sa sb sd gate strips
    set found 0
    foreach device $devices {
        lassign $device index dmodel dw dl dgate dstrips
        if {[info exists taken($index)] || $dmodel ne $model || ![same $dw $w] || ![same $dl $l]} continue
        if {!$lone && ($dgate ne $gate || $dstrips ne $strips)} continue
        set taken($index) [format "sa=%g sb=%g sd=%g" $sa $sb $sd]
        set found 1
        break
    }
    if {!$found} {fail "no device left in $extracted for the finger $model w $w l $l gate $gate strips $strips"}
}
foreach device $devices {
    lassign $device index model w l gate strips
    if {![info exists taken($index)]} {fail "no drawn finger for $model w $w l $l gate $gate strips $strips"}
}

set channel [open $out w]
for {set i 0} {$i < [llength $lines]} {incr i} {
    set line [lindex $lines $i]
    if {[info exists taken($i)]} {append line " $taken($i)"}
    puts $channel $line
}
close $channel
puts "stress: [llength $devices] devices of $extracted carry their drawn sa, sb and sd"
