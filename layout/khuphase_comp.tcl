source [file join [file dirname [info script]] common.tcl]

proc grid {v} {expr {round($v * 200) / 200.}}

# kit cells, one for each size
proc kit {model w l top bottom {nf 1}} {
    global kitcell
    set key "$model $w $l $top $bottom $nf"
    if {![info exists kitcell($key)]} {
        set kitcell($key) [device $model w $w l $l nf $nf guard 0 topc $top botc $bottom]
    }
    return $kitcell($key)
}

# place a device (flip v mirrors it about its own x axis) and note where its parts lie
# The kit cell draws W to 10 nm, puts the strips L/2 + 0.145 either side of the gate and the gate
# pad 0.32 (pfet) or 0.275 (nfet) beyond the diffusion, whose centre moves 0.18 or 0.155 away
# from a single pad.
proc fet {name model w l top bottom x y {flip ""}} {
    global fx dlo dhi strip gate gatehalf
    box values 0 0 0 0
    place [kit $model $w $l $top $bottom] $x $y $flip
    set s [expr {$flip eq "v" ? -1 : 1}]
    set w [expr {round($w * 100) / 100.}]
    set pfet [string match p* $model]
    set shift [expr {$pfet ? 0.18 : 0.155}]
    set reach [expr {$pfet ? 0.32 : 0.275}]
    set c [expr {$top && !$bottom ? -$shift : ($bottom && !$top ? $shift : 0)}]
    set lo [expr {$y + $s * (-$w / 2. + $c)}]
    set hi [expr {$y + $s * ($w / 2. + $c)}]
    set dlo($name) [expr {min($lo, $hi)}]
    set dhi($name) [expr {max($lo, $hi)}]
    set fx($name) $x
    set strip($name) [expr {$l / 2. + 0.145}]
    set gatehalf($name) [expr {$l < 0.29 ? 0.145 : $l / 2. - 0.02}]
    set gate($name,t) {}
    set gate($name,b) {}
    if {$top} {set gate($name,[expr {$s > 0 ? "t" : "b"}]) [expr {$hi + $s * $reach}]}
    if {$bottom} {set gate($name,[expr {$s > 0 ? "b" : "t"}]) [expr {$lo - $s * $reach}]}
}
proc left {name} {global fx strip; expr {$fx($name) - $strip($name)}}
proc right {name} {global fx strip; expr {$fx($name) + $strip($name)}}
proc pady {name side} {global gate; return $gate($name,$side)}

proc via1 {x y} {
    pad m1 $x $y 0.32
    pad via1 $x $y 0.26
    pad m2 $x $y 0.32
}

# straight tap: contact box, diffusion and li past its ends, m1 over mcons
proc tap {type x1 y1 x2 y2} {
    set contact [expr {$type eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    set diffusion [expr {$type eq "n" ? "nsubdiff" : "psubdiff"}]
    set along [expr {$x2 - $x1 > $y2 - $y1}]
    set ex [expr {$along ? 0.12 : 0}]
    set ey [expr {$along ? 0 : 0.12}]
    set mx [expr {$along ? 0.06 : 0.03}]
    set my [expr {$along ? 0.03 : 0.06}]
    rect $diffusion [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    rect locali [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    rect $contact $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - $mx}] [expr {$y1 - $my}] [expr {$x2 + $mx}] [expr {$y2 + $my}]
}

# tap ring on a centreline box, drawn as the kit draws its guard rings, with m1 over it
proc ring {type x1 y1 x2 y2} {
    set contact [expr {$type eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    set diffusion [expr {$type eq "n" ? "nsubdiff" : "psubdiff"}]
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        set ea [expr {$b1 == $b2 ? 0.3 : -0.085}]
        set eb [expr {$b1 == $b2 ? -0.085 : 0.3}]
        foreach layer [list $diffusion locali] {
            rect $layer [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
        }
        foreach layer [list $contact viali] {
            rect $layer [expr {$a1 + $ea}] [expr {$b1 + $eb}] [expr {$a2 - $ea}] [expr {$b2 - $eb}]
        }
        rect m1 [expr {$a1 - 0.115}] [expr {$b1 - 0.115}] [expr {$a2 + 0.115}] [expr {$b2 + 0.115}]
    }
}

load khuphase_comp

# input pair
# M1 (A, drain xn) and M2 (B, drain xp) as four fingers each in two rows about the axis y = 0,
# ABBA in row n (north) over BAAB in row s, with a dummy at each end of each row. The pattern
# is symmetric about the axis with A and B exchanged, and so is every wire drawn for it but the
# input leads.
set pairwidth 30
set fingers 4
set fw [expr {double($pairwidth) / $fingers}]
set fl 1
set pitch 2.2
set gapy 0.6
set pattern(n) {D A B B A D}
set pattern(s) {D B A A B D}
for {set i 0} {$i <= 5} {incr i} {set col($i) [expr {($i - 2.5) * $pitch}]}
set origin [grid [expr {$gapy + $fw / 2. + 0.18}]]
foreach row {n s} sign {1 -1} {
    for {set i 0} {$i <= 5} {incr i} {
        fet $row$i pfet_01v8_lvt $fw $fl 1 0 $col($i) [expr {$sign * $origin}] [expr {$sign > 0 ? "" : "v"}]
    }
}

# drain sides, opposite in the two rows: no two risers of a column cross, and xn and xp
# face the same neighbours
array set drainside {n1 l n2 l n3 l n4 l s1 r s2 r s3 r s4 r}
proc drain {name} {global drainside; expr {$drainside($name) eq "r" ? [right $name] : [left $name]}}
proc source {name} {global drainside; expr {$drainside($name) eq "r" ? [left $name] : [right $name]}}

# heights: source track, drain vias near and far from the bus, gate line, ring and buses
set ysource [grid [expr {$gapy + $fw / 2.}]]
set ynear [grid [expr {$gapy + $fw - 0.5}]]
set yfar [grid [expr {$gapy + 0.5}]]
set yline [expr {[pady n2 t] + 0.78}]
set ringx 6.875
set ringy [expr {$yline + 0.55}]
set ybus [expr {$ringy + 1.05}]

# n-well, tap ring and dummies
rect nwell [expr {-$ringx - 0.32}] [expr {-$ringy - 0.3}] [expr {$ringx + 0.32}] [expr {$ringy + 0.3}]
ring n [expr {-$ringx}] [expr {-$ringy}] $ringx $ringy
foreach row {n s} sign {1 -1} {
    foreach i {0 5} outer [list -$ringx $ringx] {
        set name $row$i
        set yp [pady $name [expr {$sign > 0 ? "t" : "b"}]]
        set xo [expr {$i == 0 ? [left $name] : [right $name]}]
        set ym [expr {$sign * $ysource}]
        set yedge [expr {$sign > 0 ? $dhi($name) : $dlo($name)}]
        rect m1 [left $name] [expr {$ym - 0.15}] [right $name] [expr {$ym + 0.15}]
        rect m1 $outer [expr {$ym - 0.15}] $xo [expr {$ym + 0.15}]
        rect m1 [expr {$xo - 0.115}] [expr {min($yedge, $yp)}] [expr {$xo + 0.115}] [expr {max($yedge, $yp)}]
        rect m1 [expr {min($xo, $fx($name)) - 0.115}] [expr {$yp - 0.115}] [expr {max($xo, $fx($name)) + 0.115}] [expr {$yp + 0.115}]
    }
}

# sources to a vs track on m3 over each row
foreach row {n s} sign {1 -1} {
    foreach i {1 2 3 4} {stack [source $row$i] [expr {$sign * $ysource}] 1 3}
}

# drains: xn gathers on a bus north of the pair, xp south of it; a finger whose bus lies
# beyond its own row rises straight, the others cross the other row on a riser over their gate
foreach row {n s} sign {1 -1} {
    for {set i 1} {$i <= 4} {incr i} {
        set name $row$i
        set x [drain $name]
        set yb [expr {[lindex $pattern($row) $i] eq "A" ? $ybus : -$ybus}]
        if {$yb * $sign > 0} {
            set y [expr {$sign * $ynear}]
            set riser $x
        } else {
            set y [expr {$sign * $yfar}]
            set riser [expr {$fx($name) + ($x > $fx($name) ? 0.2 : -0.2)}]
            rect m2 [expr {min($x, $riser) - 0.1}] [expr {$y - 0.16}] [expr {max($x, $riser) + 0.1}] [expr {$y + 0.16}]
        }
        via1 $x $y
        rect m2 [expr {$riser - 0.1}] [expr {min($y, $yb)}] [expr {$riser + 0.1}] [expr {max($y, $yb)}]
    }
}

# gates: the inner pair of a row joined at its pads, the outer pair over a line beyond them;
# each input leaves on m3 and crosses to the other row on an m4 riser east of the ring
# INN's riser stands 1 um east of INP's, so INN carries 11.1 um of m3 lead against INP's 9.1 um.
set xinp 6.2
set xinn 7.2
foreach row {n s} sign {1 -1} inner {INN INP} outer {INP INN} {
    set yp [pady ${row}2 [expr {$sign > 0 ? "t" : "b"}]]
    set yl [expr {$sign * $yline}]
    rect m1 [expr {$col(2) - $gatehalf(${row}2)}] [expr {$yp - 0.115}] [expr {$col(3) + $gatehalf(${row}3)}] [expr {$yp + 0.115}]
    foreach i {1 4} {
        rect m1 [expr {$col($i) - 0.15}] [expr {min($yp, $yl)}] [expr {$col($i) + 0.15}] [expr {max($yp, $yl)}]
    }
    rect m1 [expr {$col(1) - 0.15}] [expr {$yl - 0.15}] [expr {$col(4) + 0.15}] [expr {$yl + 0.15}]
    stack 0 $yp 1 3
    stack $col(4) $yl 1 3
    set xin [expr {$inner eq "INP" ? $xinp : $xinn}]
    set xout [expr {$outer eq "INP" ? $xinp : $xinn}]
    rect m3 0 [expr {$yp - 0.15}] $xin [expr {$yp + 0.15}]
    rect m3 $col(4) [expr {$yl - 0.15}] $xout [expr {$yl + 0.15}]
    stack $xin $yp 3 4
    stack $xout $yl 3 4
}
rect m4 [expr {$xinp - 0.25}] [expr {-[pady n2 t]}] [expr {$xinp + 0.25}] $yline
rect m4 [expr {$xinn - 0.25}] -$yline [expr {$xinn + 0.25}] [pady n2 t]

# tail source M5, enable switch M6 and enable inverter, west of the pair in their own n-well
fet M6 pfet_01v8 2 0.15 1 0 -12.4 0.18
fet M16 pfet_01v8 0.84 0.15 0 1 -13.6 -0.18
fet M17 nfet_01v8 0.42 0.15 0 1 -15.3 -0.41
rect nwell -14.2 -8.1 -8.7 8.1

# M5 is drawn as three diffusions of two 2 um fingers, vt on the middle strip and VDD on the outer
# two, so that each finger has one open end and one shared strip like those of the bias cell's VBP
# reference. Six fingers in one diffusion carry about 81 % of what six such fingers carry at the
# same VGS. The kit cells are turned so that the fingers stack north to south with their gate pads east.
set xtail -10.3
set island 5.4
foreach k {-1 0 1} {
    place [kit pfet_01v8 2 2 1 0 2] $xtail [expr {$k * $island}] 90
    stress pfet_01v8 2 2 {VBP VBP} {VDD vt VDD}
}
set xvt [expr {$xtail - 0.7}]
set xsupply [expr {$xtail + 0.35}]
set xgate [expr {$xtail + 1.14}]
foreach k {-1 0 1} {
    set y [expr {$k * $island}]
    via1 $xvt $y
    via1 $xsupply [expr {$y - 2.29}]
    via1 $xsupply [expr {$y + 2.29}]
}
set tailedge [expr {$island + 2.29}]
rect m2 [expr {$xvt - 0.19}] -$island [expr {$xvt + 0.19}] $island
rect m2 [expr {$xsupply - 0.19}] -$tailedge [expr {$xsupply + 0.19}] $tailedge
rect m1 [expr {$xgate - 0.115}] [expr {-$island - 2.125}] [expr {$xgate + 0.115}] [expr {$island + 2.125}]
foreach y [list $tailedge -$tailedge] {stack $xsupply $y 2 4}

# M6 between the tail and the pair's sources, M16 fed from the vdd strap
rect m1 [right M6] -0.15 [expr {$xtail - 1.0}] 0.15
via1 [left M6] 0
rect m2 [expr {[left M6] - 0.19}] -$ysource [expr {[left M6] + 0.19}] $ysource
foreach y [list $ysource -$ysource] {
    stack [left M6] $y 2 3
    rect m3 [left M6] [expr {$y - 0.25}] [source n4] [expr {$y + 0.25}]
}
stack [right M16] 0 1 4
rect m1 [expr {[right M17] - 0.115}] -0.3 [expr {[left M16] + 0.115}] -0.1
rect m1 [expr {[left M16] - 0.115}] $dhi(M16) [expr {[left M16] + 0.115}] 1.435
rect m1 [expr {[left M16] - 0.115}] 1.205 [expr {$fx(M6) + 0.145}] 1.435
rect m1 [expr {$fx(M17) - 0.145}] [expr {[pady M17 b] - 0.115}] [expr {$fx(M16) + 0.145}] [expr {[pady M16 b] + 0.115}]
tap n -13.8 -3.085 -12.0 -2.915
set xtap17 [expr {$fx(M17) - 1.0}]
tap p [expr {$xtap17 - 0.085}] -1.5 [expr {$xtap17 + 0.085}] 0.5
rect m1 $xtap17 -0.35 [left M17] -0.15

# cross-coupled loads mirrored about the axis, drains west, gate pads facing the axis
set loadwidth 1
set loadlength 4
set xload 11.0
set yload [expr {2.5 + $loadwidth / 2. - 0.155}]
fet M3 nfet_01v8_lvt $loadwidth $loadlength 1 0 $xload $yload v
fet M4 nfet_01v8_lvt $loadwidth $loadlength 1 0 $xload -$yload
foreach name {M3 M4} sign {1 -1} {
    set y [expr {$sign * 3.0}]
    via1 [left $name] $y
    rect m2 [expr {[left $name] - 0.1}] [expr {min($y, $sign * $ybus)}] [expr {[left $name] + 0.1}] [expr {max($y, $sign * $ybus)}]
}

# the twist
# Each drain reaches the far load's gate pad on a link either side of the loads' centre. The
# links cannot be mirror images, so both drain jogs run on to the eastern one to keep their
# lengths equal.
set offset [expr {min(0.6, $loadlength / 2. - 0.25)}]
set link(xn) [expr {$xload - $offset}]
set link(xp) [expr {$xload + $offset}]
foreach name {M3 M4} net {xn xp} far {M4 M3} sign {1 -1} {
    set y [expr {$sign * 3.0}]
    set yg [pady $far [expr {$sign > 0 ? "t" : "b"}]]
    rect m2 [left $name] [expr {$y - 0.16}] [expr {$link(xp) + 0.1}] [expr {$y + 0.16}]
    rect m2 [expr {$link($net) - 0.1}] [expr {min($y, $yg)}] [expr {$link($net) + 0.1}] [expr {max($y, $yg)}]
    via1 $link($net) $yg
}

# precharge switch M7 on the axis, turned so that its drain faces xn and its source xp
place [kit nfet_01v8_lvt 0.84 0.15 1 1] $xload 0 90
foreach net {xn xp} sign {1 -1} {
    set x [expr {$xload - $sign * 0.2}]
    set y [expr {$sign * 0.22}]
    via1 $x $y
    rect m2 [expr {min($x, $link($net)) - 0.1}] [expr {$y - 0.16}] [expr {max($x, $link($net)) + 0.1}] [expr {$y + 0.16}]
}

# pre leaves the east gate pad on m1 and climbs to m4; the same stub and stack at the west pad
# keep its coupling to the two links equal
set xpre [expr {$xload + 2.0}]
foreach sign {1 -1} {
    set x [expr {$xload + $sign * 2.0}]
    rect m1 [expr {min($x, $xload + $sign * 0.58)}] -0.145 [expr {max($x, $xload + $sign * 0.58)}] 0.145
    stack $x 0 1 4
}

# substrate ring of the loads, joined to their sources
# Its east and west sides carry VSS walls on m2 and m3, so that the strobe lines east of the
# loads see neither link and both links see the same wall.
set xtie 14.0
set xwall [expr {2 * $xload - $xtie}]
set ytie [expr {$dhi(M3) + 0.5}]
ring p $xwall -$ytie $xtie $ytie
foreach name {M3 M4} sign {1 -1} {
    rect m1 [right $name] [expr {$sign * 3.0 - 0.15}] $xtie [expr {$sign * 3.0 + 0.15}]
}
foreach x [list $xwall $xtie] {
    rect m2 [expr {$x - 0.15}] [expr {0.4 - $ytie}] [expr {$x + 0.15}] [expr {$ytie - 0.4}]
    rect m3 [expr {$x - 0.15}] [expr {0.4 - $ytie}] [expr {$x + 0.15}] [expr {$ytie - 0.4}]
    foreach y {-3.0 -1.5 1.5 3.0} {
        pad via1 $x $y 0.26
        pad via2 $x $y 0.28
        pad m1 $x $y 0.32
        pad m2 $x $y 0.38
        pad m3 $x $y 0.5
    }
}

# logic
# A row north of the axis (set gate, qb NOR, output buffer) and its mirror south (reset gate,
# q NOR, strobe chain). Each column is a pfet over an nfet on one poly gate; the gate pad sits
# on the pfet, between the rows.
set ynb 0.75
set ypb 3.1
set ytrack 2.225
set ypad [expr {$ypb - 0.32}]
set column(n) {
    16.0 M20 pfet_01v8 0.42 0.15 M23 nfet_01v8 0.42 0.15
    17.9 M21 pfet_01v8 0.42 1 M22 nfet_01v8_lvt 1 0.15
    19.8 M34 pfet_01v8 0.84 0.15 M36 nfet_01v8 0.42 0.15
    21.2 M35 pfet_01v8 0.84 0.15 M37 nfet_01v8 0.42 0.15
    22.8 M38 pfet_01v8 0.84 0.15 M39 nfet_01v8 0.42 0.15
}
set column(s) {
    16.0 M24 pfet_01v8 0.42 0.15 M27 nfet_01v8 0.42 0.15
    17.9 M25 pfet_01v8 0.42 1 M26 nfet_01v8_lvt 1 0.15
    19.8 M30 pfet_01v8 0.84 0.15 M32 nfet_01v8 0.42 0.15
    21.2 M31 pfet_01v8 0.84 0.15 M33 nfet_01v8 0.42 0.15
    22.8 M10 pfet_01v8 0.84 0.15 M11 nfet_01v8 0.42 0.15
    24.2 M12 pfet_01v8 0.84 0.15 M13 nfet_01v8 0.42 0.15
    26.1 M14 pfet_01v8 0.42 1 M15 nfet_01v8 0.42 1
}
set xlogic 15.2
set xlogicend 28.2
set xvdd [expr {$xlogicend - 0.4}]
set xvss [expr {$xlogicend + 1.0}]
foreach row {n s} sign {1 -1} {
    set flip [expr {$sign > 0 ? "" : "v"}]
    set k 0
    foreach {x p pmodel wp lp n nmodel wn ln} $column($row) {
        incr k
        set c($row$k) $x
        set pfet($row$k) $p
        set nfet($row$k) $n
        fet $p $pmodel $wp $lp 0 1 $x [expr {$sign * ($ypb + $wp / 2. - 0.18)}] $flip
        fet $n $nmodel $wn $ln 0 0 $x [expr {$sign * ($ynb + $wn / 2.)}] $flip
        set half [expr {min($ln, $lp) / 2.}]
        rect poly [expr {$x - $half}] [expr {$sign * ($ynb + $wn)}] [expr {$x + $half}] [expr {$sign * ($ypad - 0.165)}]
        set jog($row$k) [expr {$x + ($lp < 0.29 ? 0.42 : 0.755)}]
    }
    rect nwell $xlogic [expr {$sign > 0 ? 2.45 : -5.1}] $xlogicend [expr {$sign > 0 ? 5.1 : -2.45}]
    tap n [expr {$xlogic + 0.3}] [expr {$sign * 4.65 - 0.085}] [expr {$xlogicend - 0.3}] [expr {$sign * 4.65 + 0.085}]
    rect m1 [expr {$xlogic + 0.2}] [expr {$sign * 4.65 - 0.15}] [expr {$xlogicend - 0.2}] [expr {$sign * 4.65 + 0.15}]
}
tap p [expr {$xlogic - 0.7}] -0.085 [expr {$xvss + 0.1}] 0.085
rect m1 $xtie -0.2 [expr {$xvss + 0.3}] 0.2

# sources to the rails, VDD at each row's outer edge and VSS on the axis
proc rail {name side y} {
    global dlo dhi
    set x [expr {$side eq "l" ? [left $name] : [right $name]}]
    set edge [expr {abs($y - $dlo($name)) < abs($y - $dhi($name)) ? $dlo($name) : $dhi($name)}]
    rect m1 [expr {$x - 0.115}] [expr {min($y, $edge)}] [expr {$x + 0.115}] [expr {max($y, $edge)}]
}
foreach {name side y} {
    M20 l 4.5 M23 l 0.2 M22 r 0.2 M34 l 4.5 M36 l 0.2 M37 r 0.2 M38 l 4.5 M39 l 0.2
    M24 l -4.5 M27 l -0.2 M26 r -0.2 M30 l -4.5 M32 l -0.2 M33 r -0.2 M10 l -4.5 M11 l -0.2
    M12 l -4.5 M13 l -0.2 M14 l -4.5 M15 l -0.2
} {rail $name $side $y}

# series pfets and parallel nfets of each two-input gate
foreach {row k} {n 1 n 3 s 1 s 3} {
    set sign [expr {$row eq "n" ? 1 : -1}]
    set k2 [expr {$k + 1}]
    set y [expr {$sign * ($ypb + 0.21)}]
    rect m1 [expr {[right $pfet($row$k)] - 0.115}] [expr {$y - 0.15}] [expr {[left $pfet($row$k2)] + 0.115}] [expr {$y + 0.15}]
    set y [expr {$sign * ($ynb + 0.21)}]
    rect m1 [expr {[right $nfet($row$k)] - 0.115}] [expr {$y - 0.15}] [expr {[left $nfet($row$k2)] + 0.115}] [expr {$y + 0.15}]
}

# outputs: a gate's climbs from its nfets to the channel track and jogs up to the pfet drain,
# an inverter's jogs straight from drain to drain
proc track {row x1 x2} {
    global ytrack
    set y [expr {$row eq "n" ? $ytrack : -$ytrack}]
    rect m1 $x1 [expr {$y - 0.125}] $x2 [expr {$y + 0.125}]
}
proc jog {row k {from track}} {
    global jog nfet ytrack ypb dhi dlo
    set sign [expr {$row eq "n" ? 1 : -1}]
    set top [expr {$sign * ($ypb + 0.2)}]
    if {$from eq "track"} {
        set bottom [expr {$sign * ($ytrack - 0.125)}]
    } else {
        set bottom [expr {$sign > 0 ? $dhi($nfet($row$k)) - 0.2 : $dlo($nfet($row$k)) + 0.2}]
    }
    rect m1 [expr {$jog($row$k) - 0.115}] [expr {min($top, $bottom)}] [expr {$jog($row$k) + 0.115}] [expr {max($top, $bottom)}]
}
proc stub {row x {half 0.145}} {
    global ytrack ypad
    set sign [expr {$row eq "n" ? 1 : -1}]
    rect m1 [expr {$x - $half}] [expr {min($sign * $ytrack, $sign * $ypad)}] [expr {$x + $half}] [expr {max($sign * $ytrack, $sign * $ypad)}]
}
foreach {row k} {n 2 n 4 s 2 s 4} {
    set sign [expr {$row eq "n" ? 1 : -1}]
    set n $nfet($row$k)
    set xl [left $n]
    set edge [expr {$sign > 0 ? $dhi($n) : $dlo($n)}]
    rect m1 [expr {$xl - 0.115}] [expr {min($edge, $sign * $ytrack)}] [expr {$xl + 0.115}] [expr {max($edge, $sign * $ytrack)}]
    track $row [expr {$xl - 0.115}] [expr {$jog($row$k) + 0.115}]
    jog $row $k
}
foreach {row k} {n 5 s 5 s 6 s 7} {jog $row $k drain}

# gate to gate along the channel track: s and qb north, r, sb and st south
track n $jog(n2) $c(n3)
stub n $c(n3)
track n $jog(n4) $c(n5)
stub n $c(n5)
track s $jog(s2) $c(s3)
stub s $c(s3)
track s $jog(s5) $c(s6)
stub s $c(s6)
track s $jog(s6) [expr {$c(s7) - 0.15}]
stub s [expr {$c(s7) - 0.3}] 0.15

# q up to the north NOR, qb down to the south one
via1 $c(s4) -$ytrack
via1 $c(n4) $ypad
rect m2 [expr {$c(s4) - 0.1}] -$ytrack [expr {$c(s4) + 0.1}] $ypad
set xqb [expr {$c(n4) + 0.85}]
via1 $xqb $ytrack
via1 $c(s4) -$ypad
rect m2 [expr {$xqb - 0.1}] -$ypad [expr {$xqb + 0.1}] $ytrack
rect m2 $c(s4) [expr {-$ypad - 0.16}] [expr {$xqb + 0.1}] [expr {-$ypad + 0.16}]

# sb to both strobe gates, and on m3 along the axis from the strobe inverter
via1 $c(n1) $ypad
via1 $c(s1) -$ypad
rect m2 [expr {$c(n1) - 0.1}] -$ypad [expr {$c(n1) + 0.1}] $ypad
set xsb [expr {$c(s5) + 0.9}]
stack $xsb -$ytrack 1 3
rect m3 [expr {$xsb - 0.25}] -$ytrack [expr {$xsb + 0.25}] 0
stack $c(s1) 0 2 3
rect m3 $c(s1) -0.25 $xsb 0.25

# latch nodes down from their buses to the strobe gates
foreach row {n s} sign {1 -1} {
    set yb [expr {$sign * $ybus}]
    via1 $c(${row}2) [expr {$sign * $ypad}]
    rect m2 [expr {$c(${row}2) - 0.1}] [expr {min($sign * $ypad, $yb)}] [expr {$c(${row}2) + 0.1}] [expr {max($sign * $ypad, $yb)}]
    rect m2 [expr {[drain n1] - 0.1}] [expr {$yb - 0.2}] [expr {$c(n2) + 0.1}] [expr {$yb + 0.2}]
}

# pre back to the precharge switch on m4 along the axis
set xp7 $jog(s7)
via1 $xp7 -$ytrack
rect m2 [expr {$xp7 - 0.1}] -$ytrack [expr {$xp7 + 0.1}] 0
stack $xp7 0 2 4
rect m4 $xpre -0.25 $xp7 0.25

# supplies on m4: VDD straps north and south, VSS strap beyond the south one
set yvdd 12.2
set yvss -13.4
foreach sign {1 -1} {
    rect m4 -13.7 [expr {$sign * $yvdd - 0.3}] [expr {$xvdd + 0.3}] [expr {$sign * $yvdd + 0.3}]
    stack -5.0 [expr {$sign * $ringy}] 1 4
    rect m4 -5.3 [expr {min($sign * $ringy, $sign * $yvdd)}] -4.7 [expr {max($sign * $ringy, $sign * $yvdd)}]
    stack $xvdd [expr {$sign * 4.65}] 1 4
    rect m4 [expr {$xsupply - 0.25}] [expr {min($sign * $tailedge, $sign * $yvdd)}] [expr {$xsupply + 0.25}] [expr {max($sign * $tailedge, $sign * $yvdd)}]
}
rect m4 [expr {$xvdd - 0.3}] -$yvdd [expr {$xvdd + 0.3}] $yvdd
stack -13.4 -3.0 1 4
rect m4 -13.7 -$yvdd -13.1 0
rect m4 [expr {$xtap17 - 0.3}] [expr {$yvss - 0.3}] [expr {$xvss + 0.3}] [expr {$yvss + 0.3}]
stack $xtap17 -1.0 1 4
rect m4 [expr {$xtap17 - 0.3}] $yvss [expr {$xtap17 + 0.3}] -1.0
stack $xvss 0 1 4
rect m4 [expr {$xvss - 0.3}] $yvss [expr {$xvss + 0.3}] 0

# ports, and the latch nodes that benches probe
set xstrobe $c(s5)
rect m1 [expr {$xstrobe - 0.145}] [expr {-$ypad - 0.115}] [expr {$xstrobe + 0.145}] [expr {-$ypad + 0.3}]
pin STROBE m1 [expr {$xstrobe - 0.145}] [expr {-$ypad - 0.115}] [expr {$xstrobe + 0.145}] [expr {-$ypad + 0.3}]
pin OUT m1 [expr {$jog(n5) - 0.115}] 1.6 [expr {$jog(n5) + 0.115}] 2.8
pin EN m1 [expr {$fx(M17) - 0.145}] [expr {[pady M17 b] - 0.115}] [expr {$fx(M17) + 0.145}] [expr {[pady M17 b] + 0.115}]
pin VBP m1 [expr {$xgate - 0.115}] -0.92 [expr {$xgate + 0.115}] 0.92
pin INP m4 [expr {$xinp - 0.25}] [expr {$yline - 0.5}] [expr {$xinp + 0.25}] $yline
pin INN m4 [expr {$xinn - 0.25}] -$yline [expr {$xinn + 0.25}] [expr {0.5 - $yline}]
pin VDD m4 -13.7 [expr {$yvdd - 0.3}] -13.1 [expr {$yvdd + 0.3}]
pin VSS m4 [expr {$xtap17 - 0.3}] [expr {$yvss - 0.3}] [expr {$xtap17 + 0.3}] [expr {$yvss + 0.3}]
name xn m2 4.0 $ybus
name xp m2 4.0 -$ybus

finish khuphase_comp
