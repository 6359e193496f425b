source [file join [file dirname [info script]] common.tcl]

# device cells; nfet gate contacts on top and pfet ones below, so that a column's gates meet
foreach {w l} {0.42 0.15 0.84 0.15 1.26 0.15 0.42 1} {
    set fet(n$w/$l) [device nfet_01v8 w $w l $l guard 0 topc 1 botc 0]
}
foreach {w l} {0.84 0.25 1.26 0.25 1.68 0.25 0.42 1} {
    set fet(p$w/$l) [device pfet_01v8 w $w l $l guard 0 topc 0 botc 1]
}

# row section (um): VSS rail on y = 0, nfet diffusions end at ynt, pfet ones start at ypb
set ynt 2.0
set ypb 3.0
set yg 2.5
set yvdd 5.3
set ysouth -0.6
set ynorth 5.95

proc span {layer xa ya xb yb} {
    rect $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

# The kit cells put the diffusion edge W/2 - 0.155 above the nfet origin and W/2 - 0.18 below the
# pfet one, and each source or drain strip L/2 + 0.145 off the gate centre.
proc gate {l} {expr {max(0.145, $l / 2. - 0.02)}}
proc strip {x l s} {expr {$x + $s * ($l / 2. + 0.145)}}
proc pinx {x l s} {expr {$x - $s * ([gate $l] + 0.16)}}
proc outx {x l s} {expr {$x + $s * ([gate $l] + 0.3)}}

# one nfet under one pfet with their gate pads joined; below, side s (+1 east, -1 west) is the drain side
proc column {x wn ln wp lp} {
    global fet ynt ypb
    place $fet(n$wn/$ln) $x [expr {$ynt - $wn / 2. + 0.155}]
    place $fet(p$wp/$lp) $x [expr {$ypb + $wp / 2. - 0.18}]
    set g [gate $lp]
    span m1 [expr {$x - $g}] [expr {$ynt + 0.16}] [expr {$x + $g}] [expr {$ypb - 0.205}]
    set g [expr {max(0.165, $lp / 2.)}]
    span locali [expr {$x - $g}] [expr {$ynt + 0.19}] [expr {$x + $g}] [expr {$ypb - 0.235}]
    span poly [expr {$x - $g}] [expr {$ynt + 0.4}] [expr {$x + $g}] [expr {$ypb - 0.45}]
}
proc vss {x l s w} {
    set xs [strip $x $l $s]
    span m1 [expr {$xs - 0.115}] 0 [expr {$xs + 0.115}] [expr {$::ynt - $w + 0.1}]
}
proc vdd {x l s w} {
    set xs [strip $x $l $s]
    span m1 [expr {$xs - 0.115}] [expr {$::ypb + $w - 0.1}] [expr {$xs + 0.115}] $::yvdd
}
proc strap {x l s} {
    set g [gate $l]
    span m1 [expr {$x + $s * ($g + 0.14)}] [expr {$::ynt - 0.2}] [expr {$x + $s * ($g + 0.28)}] [expr {$::ypb + 0.2}]
}
proc outpad {x l s} {
    set g [gate $l]
    span m1 [expr {$x + $s * ($g + 0.14)}] [expr {$::yg - 0.16}] [expr {$x + $s * ($g + 0.46)}] [expr {$::yg + 0.16}]
    stack [outx $x $l $s] $::yg 1 2
    return [outx $x $l $s]
}
proc pinpad {x l s {via 1}} {
    set g [gate $l]
    span m1 [expr {$x - $s * $g}] [expr {$::yg - 0.16}] [expr {$x - $s * ($g + 0.32)}] [expr {$::yg + 0.16}]
    if {$via} {stack [pinx $x $l $s] $::yg 1 2}
    return [pinx $x $l $s]
}
proc link {xa xb} {span m1 $xa [expr {$::yg - 0.16}] $xb [expr {$::yg + 0.16}]}
proc bridge {xa xb l ya yb} {span m1 [expr {$xa + $l / 2. + 0.03}] $ya [expr {$xb - $l / 2. - 0.03}] $yb}
proc stub {x ya yb} {span m2 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb}
proc landing {x y} {
    pad m2 $x $y 0.38
    pad via2 $x $y 0.28
}
proc track {y xa xb} {span m3 [expr {$xa - 0.19}] [expr {$y - 0.17}] [expr {$xb + 0.19}] [expr {$y + 0.17}]}

# inverter
load khuphase_dac_inv
column 0 0.42 0.15 0.84 0.25
vss 0 0.15 -1 0.42
vdd 0 0.25 -1 0.84
strap 0 0.25 1
set port(inv,A) [pinpad 0 0.25 1]
set port(inv,Y) [outpad 0 0.25 1]

# nor3: pfet stack bridged along its top, nfet drains joined by a li bar below the diffusion
load khuphase_dac_nor3
foreach name {A B C} x {0 1.3 2.6} {
    column $x 0.42 0.15 1.26 0.25
    vss $x 0.15 -1 0.42
    set port(nor3,$name) [pinpad $x 0.25 1]
    set xs [strip $x 0.15 1]
    rect locali [expr {$xs - 0.085}] 1.05 [expr {$xs + 0.085}] [expr {$ynt - 0.37}]
}
rect locali [expr {[strip 0 0.15 1] - 0.085}] 1.05 [expr {[strip 2.6 0.15 1] + 0.085}] 1.22
vdd 0 0.25 -1 1.26
bridge 0 1.3 0.25 [expr {$ypb + 0.96}] [expr {$ypb + 1.26}]
bridge 1.3 2.6 0.25 [expr {$ypb + 0.96}] [expr {$ypb + 1.26}]
strap 2.6 0.25 1
set port(nor3,Y) [outpad 2.6 0.25 1]

# phase, drawn with drains west so that N leaves west of P: delay inverter, inverter, then
# the nand's REQ, OFFA and OFFB columns, its nfet stack bridged along the bottom
load khuphase_dac_phase
column 0 0.42 1 0.42 1
column 1.5 0.42 0.15 0.84 0.25
foreach x {2.8 4.1 5.4} {column $x 1.26 0.15 0.84 0.25}
strap 0 1 -1
strap 1.5 0.25 -1
strap 2.8 0.25 -1
vss 0 1 1 0.42
vss 1.5 0.15 1 0.42
set port(phase,OFF) [outpad 0 1 -1]
set port(phase,N) [outpad 1.5 0.25 -1]
set port(phase,P) [outpad 2.8 0.25 -1]
link [pinpad 0 1 -1 0] $port(phase,N)
link [pinpad 1.5 0.25 -1 0] $port(phase,P)
vdd 0 1 1 0.42
vdd 1.5 0.25 1 0.84
foreach name {REQ OFFA OFFB} x {2.8 4.1 5.4} {
    set port(phase,$name) [pinpad $x 0.25 -1]
    vdd $x 0.25 1 0.84
    set xs [strip $x 0.25 -1]
    rect locali [expr {$xs - 0.085}] [expr {$ypb + 0.79}] [expr {$xs + 0.085}] [expr {$ypb + 1.2}]
}
rect locali [expr {[strip 2.8 0.25 -1] - 0.085}] [expr {$ypb + 1.03}] [expr {[strip 5.4 0.25 -1] + 0.085}] [expr {$ypb + 1.2}]
bridge 2.8 4.1 0.15 [expr {$ynt - 1.26}] [expr {$ynt - 0.96}]
bridge 4.1 5.4 0.15 [expr {$ynt - 1.26}] [expr {$ynt - 0.96}]
vss 5.4 0.15 1 1.26

# steer slice: m2 stubs from the gate and drain pads to m3 tracks; SMPT's track runs the whole row
# Columns sit 1.3 apart. A 1 um delay column needs 1.5 to its inverter and 1.65 to 1.75 to a
# neighbour whose pads face its own.
load khuphase_dac_steer
foreach {inst kind x} {x1 inv 0 x2 inv 1.3 x3 nor3 2.6 x4 nor3 6.5 x5 phase 10.85 x6 phase 17.9 x7 phase 24.95} {
    place khuphase_dac_$kind $x 0
    set at($inst) [list $kind $x]
}
proc at {inst name} {
    lassign $::at($inst) kind x
    expr {$x + $::port($kind,$name)}
}
link [at x1 Y] [at x2 A]
set ysmpt 5.35
foreach {y ends} [list \
    $ysmpt {x3 A x4 A x5 REQ} \
    4.65 {x4 Y x3 C x7 REQ} \
    3.95 {x3 Y x4 C x6 REQ} \
    3.25 {x1 Y x3 B} \
    3.25 {x5 OFF x6 OFFA x7 OFFA} \
    1.85 {x2 Y x4 B} \
    1.85 {x6 OFF x5 OFFA x7 OFFB} \
    1.15 {x7 OFF x5 OFFB x6 OFFB}] {
    set xs {}
    foreach {inst name} $ends {
        set x [at $inst $name]
        stub $x $yg $y
        landing $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    if {$y != $ysmpt} {track $y [lindex $xs 0] [lindex $xs end]}
}
set outputs {SMPN x5 N SMPP x5 P STRN x6 N STRP x6 P CRSN x7 N CRSP x7 P}
foreach {pin inst name} $outputs {stub [at $inst $name] $yg $ynorth}

# the row: reset and sample inverters with their drivers, then an input inverter and a slice per group
load khuphase_dac_drive
place khuphase_dac_inv 0 0
place khuphase_dac_inv 2.6 0
column 1.3 0.42 0.15 0.84 0.25
column 3.9 0.84 0.15 1.68 0.25
foreach x {1.3 3.9} wn {0.42 0.84} wp {0.84 1.68} {
    vss $x 0.15 -1 $wn
    vdd $x 0.25 -1 $wp
    strap $x 0.25 1
    link [expr {$x - 1.3 + $port(inv,Y)}] [pinpad $x 0.25 1 0]
}
set xrstg [outpad 1.3 0.25 1]
set xsmpt [outpad 3.9 0.25 1]
stub $xrstg $yg $ynorth
stub $xsmpt $yg $ysmpt
landing $xsmpt $ysmpt
set inputs [list RST $port(inv,A) SMP [expr {2.6 + $port(inv,A)}]]
set pitch 32.95
foreach group {A B C D E} bit {0 1 2 3 4} {
    set xg [expr {5.2 + $pitch * $bit}]
    place khuphase_dac_inv $xg 0
    place khuphase_dac_steer [expr {$xg + 1.3}] 0
    link [expr {$xg + $port(inv,Y)}] [expr {$xg + 1.3 + [at x1 A]}]
    lappend inputs X$bit [expr {$xg + $port(inv,A)}]
    foreach {pin inst name} $outputs {lappend north ${pin}_$group [expr {$xg + 1.3 + [at $inst $name]}]}
}
track $ysmpt $xsmpt [expr {$xg + 1.3 + [at x5 REQ]}]

# rails with continuous taps, and the n-well strip
set west -1.0
set east [expr {$xg + 1.3 + [at x7 OFFB] + 0.7}]
foreach y [list 0 $yvdd] diff {psubdiff nsubdiff} cont {psc nsc} {
    rect m1 $west [expr {$y - 0.24}] $east [expr {$y + 0.24}]
    rect locali [expr {$west + 0.2}] [expr {$y - 0.17}] [expr {$east - 0.2}] [expr {$y + 0.17}]
    rect $diff [expr {$west + 0.2}] [expr {$y - 0.205}] [expr {$east - 0.2}] [expr {$y + 0.205}]
    for {set x [expr {$west + 0.5}]} {$x < $east - 0.4} {set x [expr {$x + 0.6}]} {
        pad $cont $x $y 0.17
        pad mcon $x $y 0.17
    }
}
rect nwell $west [expr {$ypb - 0.5}] $east [expr {$yvdd + 0.45}]

# ports: inputs south, outputs north in the order of the array's gate pins
pin VSS m1 $west -0.24 [expr {$west + 0.4}] 0.24
pin VDD m1 $west [expr {$yvdd - 0.24}] [expr {$west + 0.4}] [expr {$yvdd + 0.24}]
foreach {name x} $inputs {
    stub $x $yg $ysouth
    rect m2 [expr {$x - 0.13}] $ysouth [expr {$x + 0.13}] [expr {$ysouth + 0.3}]
    pin $name m2 [expr {$x - 0.13}] $ysouth [expr {$x + 0.13}] [expr {$ysouth + 0.3}]
}
foreach {name x} [concat [list RSTG $xrstg] $north] {
    rect m2 [expr {$x - 0.13}] [expr {$ynorth - 0.3}] [expr {$x + 0.13}] $ynorth
    pin $name m2 [expr {$x - 0.13}] [expr {$ynorth - 0.3}] [expr {$x + 0.13}] $ynorth
}

finish khuphase_dac_drive
