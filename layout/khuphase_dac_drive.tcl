source [file join [file dirname [info script]] common.tcl]

# device cells; nfet gate contacts on top and pfet ones below, so that a column's gates meet
foreach {w l} {0.42 0.15 0.84 0.15 1.26 0.15 0.42 4 0.42 5} {
    set fet(n$w/$l) [device nfet_01v8 w $w l $l guard 0 topc 1 botc 0]
}
foreach {w l} {0.84 0.25 1.26 0.25 1.68 0.25 0.84 4 0.84 5} {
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

# an inverter drawn with its drain west, input pad east and output pad west
proc westinv {x wn ln wp lp} {
    column $x $wn $ln $wp $lp
    strap $x $lp -1
    vss $x $ln 1 $wn
    vdd $x $lp 1 $wp
    pinpad $x $lp -1 0
    return [list [pinx $x $lp -1] [outpad $x $lp -1]]
}

# nand of parallel pfets and an nfet stack bridged along the bottom, drains and output west
proc nand {x0 n wn} {
    global ypb ynt
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0 + 1.3 * $i}]
        column $x $wn 0.15 0.84 0.25
        lappend pins [pinpad $x 0.25 -1]
        vdd $x 0.25 1 0.84
        set xs [strip $x 0.25 -1]
        rect locali [expr {$xs - 0.085}] [expr {$ypb + 0.79}] [expr {$xs + 0.085}] [expr {$ypb + 1.2}]
        if {$i > 0} {bridge [expr {$x - 1.3}] $x 0.15 [expr {$ynt - $wn}] [expr {$ynt - $wn + 0.3}]}
    }
    rect locali [expr {[strip $x0 0.25 -1] - 0.085}] [expr {$ypb + 1.03}] [expr {[strip $x 0.25 -1] + 0.085}] [expr {$ypb + 1.2}]
    vss $x 0.15 1 $wn
    strap $x0 0.25 -1
    return [concat $pins [outpad $x0 0.25 -1]]
}

# nor of a pfet stack bridged along its top and parallel nfets joined by a li bar, output east
proc nor {x0 n wp} {
    global ypb ynt
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0 + 1.3 * $i}]
        column $x 0.42 0.15 $wp 0.25
        vss $x 0.15 -1 0.42
        lappend pins [pinpad $x 0.25 1]
        set xs [strip $x 0.15 1]
        rect locali [expr {$xs - 0.085}] 1.05 [expr {$xs + 0.085}] [expr {$ynt - 0.37}]
        if {$i > 0} {bridge [expr {$x - 1.3}] $x 0.25 [expr {$ypb + $wp - 0.3}] [expr {$ypb + $wp}]}
    }
    rect locali [expr {[strip $x0 0.15 1] - 0.085}] 1.05 [expr {[strip $x 0.15 1] + 0.085}] 1.22
    vdd $x0 0.25 -1 $wp
    strap $x 0.25 1
    return [concat $pins [outpad $x 0.25 1]]
}

# wires of one net: m2 stubs from the pads up or down to an m3 track
proc net {y xs} {
    foreach x $xs {
        stub $x $::yg $y
        landing $x $y
    }
    set xs [lsort -real $xs]
    track $y [lindex $xs 0] [lindex $xs end]
}

# inverter
load khuphase_dac_inv
column 0 0.42 0.15 0.84 0.25
vss 0 0.15 -1 0.42
vdd 0 0.25 -1 0.84
strap 0 0.25 1
set port(inv,A) [pinpad 0 0.25 1]
set port(inv,Y) [outpad 0 0.25 1]

load khuphase_dac_nand3
lassign [nand 0 3 1.26] port(nand3,A) port(nand3,B) port(nand3,C) port(nand3,Y)

load khuphase_dac_nor3
lassign [nor 0 3 1.26] port(nor3,A) port(nor3,B) port(nor3,C) port(nor3,Y)

# steer slice: delay inverter, input inverter, STRN inverter, nand3, nor3, CRSP driver
# A 4 um column needs 3.1 to its neighbour, and columns whose output pads face need 1.65.
set ytrack(hold) 5.35
set ytrack(holdb) 4.65
set ytrack(fast) 3.95
set ytrack(slow) 3.25
load khuphase_dac_steer
lassign [westinv 2.6 0.42 4 0.84 4] xdin xdout
place khuphase_dac_inv 5.7 0
link $xdin [expr {5.7 + $port(inv,A)}]
lassign [westinv 7.35 0.42 0.15 0.84 0.25] xnin xstrn
place khuphase_dac_nand3 8.65 0
link $xnin [expr {8.65 + $port(nand3,Y)}]
place khuphase_dac_nor3 12.9 0
column 16.8 0.84 0.15 1.68 0.25
vss 16.8 0.15 -1 0.84
vdd 16.8 0.25 -1 1.68
strap 16.8 0.25 1
link [expr {12.9 + $port(nor3,Y)}] [pinpad 16.8 0.25 1 0]
set steer(X) [expr {5.7 + $port(inv,A)}]
set steer(HOLDB) [expr {8.65 + $port(nand3,A)}]
set steer(HOLD) [expr {12.9 + $port(nor3,A)}]
set steer(STRN) $xstrn
set steer(STRP) [expr {8.65 + $port(nand3,Y)}]
set steer(CRSN) [expr {12.9 + $port(nor3,Y)}]
set steer(CRSP) [outpad 16.8 0.25 1]
net $ytrack(fast) [list [expr {5.7 + $port(inv,Y)}] [expr {8.65 + $port(nand3,B)}] [expr {12.9 + $port(nor3,B)}]]
net $ytrack(slow) [list $xdout [expr {8.65 + $port(nand3,C)}] [expr {12.9 + $port(nor3,C)}]]
foreach name {HOLDB HOLD} y [list $ytrack(holdb) $ytrack(hold)] {
    stub $steer($name) $yg $y
    landing $steer($name) $y
}
foreach name {STRN STRP CRSN CRSP} {stub $steer($name) $yg $ynorth}

# the row: reset driver, sample delay and gates, then a slice per group
load khuphase_dac_drive
place khuphase_dac_inv 0 0
column 1.3 0.42 0.15 0.84 0.25
vss 1.3 0.15 -1 0.42
vdd 1.3 0.25 -1 0.84
strap 1.3 0.25 1
link $port(inv,Y) [pinpad 1.3 0.25 1 0]
set xrstg [outpad 1.3 0.25 1]
lassign [westinv 5.2 0.42 5 0.84 5] xsdin xsmpdb
place khuphase_dac_inv 8.8 0
link $xsdin [expr {8.8 + $port(inv,A)}]
lassign [westinv 10.45 0.84 0.15 1.68 0.25] xholdin xholdb
lassign [nand 11.75 2 0.84] xhold1 xhold2 xhold
link $xholdin $xhold
lassign [nor 14.7 2 1.68] xsmpn1 xsmpn2 xsmpn
column 17.3 0.84 0.15 1.68 0.25
vss 17.3 0.15 -1 0.84
vdd 17.3 0.25 -1 1.68
strap 17.3 0.25 1
link $xsmpn [pinpad 17.3 0.25 1 0]
set xsmpp [outpad 17.3 0.25 1]
net $ytrack(fast) [list [expr {8.8 + $port(inv,Y)}] $xhold1 $xsmpn1]
net $ytrack(slow) [list $xsmpdb $xhold2 $xsmpn2]
set inputs [list RST $port(inv,A) SMP [expr {8.8 + $port(inv,A)}]]
set north [list RSTG $xrstg SMPN $xsmpn SMPP $xsmpp]
set hold [list $xhold]
set holdb [list $xholdb]
set pitch 17.8
foreach group {A B C D E} bit {0 1 2 3 4} {
    set xs [expr {18.3 + $pitch * $bit}]
    place khuphase_dac_steer $xs 0
    lappend inputs X$bit [expr {$xs + $steer(X)}]
    lappend hold [expr {$xs + $steer(HOLD)}]
    lappend holdb [expr {$xs + $steer(HOLDB)}]
    foreach name {STRN STRP CRSN CRSP} {lappend north ${name}_$group [expr {$xs + $steer($name)}]}
}
stub $xhold $yg $ytrack(hold)
landing $xhold $ytrack(hold)
stub $xholdb $yg $ytrack(holdb)
landing $xholdb $ytrack(holdb)
track $ytrack(hold) [lindex [lsort -real $hold] 0] [lindex [lsort -real $hold] end]
track $ytrack(holdb) [lindex [lsort -real $holdb] 0] [lindex [lsort -real $holdb] end]

# rails with continuous taps, and the n-well strip
set west -1.0
set east [expr {$xs + $steer(CRSP) + 0.7}]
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

# ports: inputs south, outputs north
pin VSS m1 $west -0.24 [expr {$west + 0.4}] 0.24
pin VDD m1 $west [expr {$yvdd - 0.24}] [expr {$west + 0.4}] [expr {$yvdd + 0.24}]
foreach {name x} $inputs {
    stub $x $yg $ysouth
    rect m2 [expr {$x - 0.13}] $ysouth [expr {$x + 0.13}] [expr {$ysouth + 0.3}]
    pin $name m2 [expr {$x - 0.13}] $ysouth [expr {$x + 0.13}] [expr {$ysouth + 0.3}]
}
foreach {name x} $north {
    if {$name in {RSTG SMPN SMPP}} {stub $x $yg $ynorth}
    rect m2 [expr {$x - 0.13}] [expr {$ynorth - 0.3}] [expr {$x + 0.13}] $ynorth
    pin $name m2 [expr {$x - 0.13}] [expr {$ynorth - 0.3}] [expr {$x + 0.13}] $ynorth
}

finish khuphase_dac_drive
