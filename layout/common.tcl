# drawing procs shared by the layout scripts; coordinates in um

drc off

proc um {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pad {layer x y w {h {}}} {
    if {$h eq {}} {set h $w}
    rect $layer [expr {$x - $w/2.}] [expr {$y - $h/2.}] [expr {$x + $w/2.}] [expr {$y + $h/2.}]
}

# via stack between levels 0 (li) and 4 (met4)
proc stack {x y from to} {
    set metal {locali m1 m2 m3 m4}
    set metalsize {0.33 0.32 0.38 0.5 0.5}
    set cut {mcon via1 via2 via3}
    set cutsize {0.17 0.26 0.28 0.32}
    for {set l $from} {$l <= $to} {incr l} {pad [lindex $metal $l] $x $y [lindex $metalsize $l]}
    for {set l $from} {$l < $to} {incr l} {pad [lindex $cut $l] $x $y [lindex $cutsize $l]}
}

# straight wires, as wide as the via pads of stack on met2 and above so that no notch is left
array set wide {m1 0.3 m2 0.38 m3 0.5 m4 0.5}
proc hline {layer x1 x2 y {w {}}} {
    if {$w eq {}} {set w $::wide($layer)}
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w/2.}] [expr {max($x1, $x2)}] [expr {$y + $w/2.}]
}
proc vline {layer x y1 y2 {w {}}} {
    if {$w eq {}} {set w $::wide($layer)}
    rect $layer [expr {$x - $w/2.}] [expr {min($y1, $y2)}] [expr {$x + $w/2.}] [expr {max($y1, $y2)}]
}

proc place {cell x y {orientation {}}} {
    set parent [edited]
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [um $x] [um $y]
    if {[info exists ::mosfingers($cell)]} {lappend ::mosfingers($parent) {*}$::mosfingers($cell)}
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# an internal net named for the benches that probe it
proc name {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

# sa, sb and sd of every MOS finger, for the stress terms that Magic does not extract
# The kit draws 0.29 um of diffusion beyond the outer gates and between neighbouring gates. A kit
# cell of one finger notes its own (sa = sb = 0.29 wherever it is placed), and place carries
# the fingers of a cell into its parent. Fingers that share a diffusion are noted by the script
# that places them, with their gates and the strips between them in the kit cell's order.
proc device {model args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
    set nf [expr {[dict exists $args nf] ? [dict get $args nf] : 1}]
    if {$nf == 1} {
        set ::mosfingers($cell) [list [list $model [dict get $args w] [dict get $args l] 0.29 0.29 0.29 - - -]]
    }
    return $cell
}

# the cell being drawn (with a cell selected, cellname list self names that one)
proc edited {} {
    select clear
    cellname list self
}

proc stress {model w l gates strips} {
    set nf [llength $gates]
    if {[llength $strips] != $nf + 1} {
        error "stress: $nf gates need [expr {$nf + 1}] strips, not [llength $strips]"
    }
    set parent [edited]
    for {set i 0} {$i < $nf} {incr i} {
        set sa [expr {0.29 + $i * ($l + 0.29)}]
        set sb [expr {0.29 + ($nf - 1 - $i) * ($l + 0.29)}]
        lappend ::mosfingers($parent) \
            [list $model $w $l $sa $sb 0.29 [lindex $gates $i] [lindex $strips $i] [lindex $strips $i+1]]
    }
}

# Magic's full rules on the top cell, then the GDS and the fingers' stress
proc finish {cell} {
    select top cell
    units microns
    puts "cell size: [box width] um x [box height] um"
    drc on
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        puts "drc: $why"
        incr errors [llength $boxes]
    }
    puts "magic drc errors: $errors"
    gds write $cell
    set out [open $cell.stress w]
    foreach line $::mosfingers($cell) {puts $out $line}
    close $out
    quit -noprompt
}
