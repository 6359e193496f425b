source [file join [file dirname [info script]] common.tcl]

# unit plan, rows from south, columns from west; P columns carry TOPP
set plan {
    1 P {E B C A D}
    2 N {E E A E C}
    3 N {E B E B D}
    4 P {E E B E E}
    5 P {E E A E E}
    6 N {D A E A E}
    7 N {C E B E E}
    8 P {D A C B E}
}
set groups {A B C D E}
set sides {P N}

# device cells
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 4.3 l 4.3]
foreach g $groups wn {0.45 0.45 0.42 0.42 1.5} wp {1.05 1.05 0.70 0.70 3.5} {
    set nfet($g) [device nfet_01v8_lvt w $wn l 0.15 topc 0]
    set pfet($g) [device pfet_01v8_lvt w $wp l 0.35 topc 0]
    set width_n($g) $wn
    set width_p($g) $wp
}
set reset [device nfet_01v8 w 0.42 l 0.15 topc 1 botc 0]

load khuphase_dac

# floor plan (um); a unit's origin is 0.73 east of its mimcap centre
set px 7.5
set py 6.2
set ycol 31.2
for {set i 0} {$i <= 9} {incr i} {set x($i) [expr {$px * $i}]}
for {set j 0} {$j <= 6} {incr j} {set y($j) [expr {$ycol + $py * $j}]}
set xcentre [expr {4.5 * $px - 0.73}]
set west -4.6
set east 71.6
set ynt 4.0
set ypb 5.0
set yjoin(P) 10.8
set yjoin(N) 11.7
foreach net {SP RP SN RN} ys {12.4 13.4 14.4 15.4} {set ysig($net) $ys}
set ytopn [expr {$y(6) + 3.9}]
set yguard [expr {$y(6) + 4.75}]
set ytopp [expr {$y(6) + 5.6}]
set yreset [expr {$y(6) + 6.9}]
set top [expr {$y(6) + 9.3}]

# placement table and centroids
puts "placement (row 5 north), columns 1 to 8:"
for {set j 5} {$j >= 1} {incr j -1} {
    set line "  row $j:"
    foreach {i side col} $plan {append line " $side[lindex $col [expr {$j - 1}]]"}
    puts $line
}
foreach side $sides {
    foreach g $groups {
        set n 0; set sx 0.0; set sy 0.0
        foreach {i s col} $plan {
            if {$s ne $side} continue
            for {set j 1} {$j <= 5} {incr j} {
                if {[lindex $col [expr {$j - 1}]] eq $g} {
                    incr n
                    set sx [expr {$sx + $i - 4.5}]
                    set sy [expr {$sy + $j - 3}]
                }
            }
        }
        puts [format "centroid %s%s: %2d units, x %+.3f, y %+.3f pitches" $side $g $n [expr {$sx / $n}] [expr {$sy / $n}]]
    }
}

# units and dummy ring
for {set i 0} {$i <= 9} {incr i} {
    for {set j 0} {$j <= 6} {incr j} {place $unit $x($i) $y($j)}
}
proc dummy {i j} {expr {$i == 0 || $i == 9 || $j == 0 || $j == 6}}

# bottom plates: a via stack in a tab below each unit onto its group's met1 track
# Bottom-plate wiring slows the references' settling at ss_cold, so the tracks run
# on met1, away from the plates above, and tracks and buses are spaced beyond the rules.
set bus 0
foreach side $sides {
    foreach g $groups {
        set busy($g$side) [expr {16.6 + 1.2 * $bus}]
        set busx($g$side) {}
        incr bus
    }
}
foreach {i side col} $plan {
    for {set j 1} {$j <= 5} {incr j} {
        set g [lindex $col [expr {$j - 1}]]
        set tx [expr {$x($i) + ([lsearch $groups $g] - 2) * 1.25}]
        stack $tx [expr {$y($j) - 2.41}] 1 3
        set tracktop($tx) [expr {$y($j) - 2.2}]
        set tracknet($tx) $g$side
    }
}
foreach tx [array names tracktop] {
    set net $tracknet($tx)
    rect m1 [expr {$tx - 0.1}] [expr {$busy($net) - 0.3}] [expr {$tx + 0.1}] $tracktop($tx)
    stack $tx $busy($net) 1 3
    lappend busx($net) $tx
}

# top plates: one met4 line a column, VSS shields in every column gap
foreach {i side col} $plan {
    set yend [expr {$side eq "P" ? $ytopp + 0.3 : $ytopn + 0.3}]
    if {$i == 3 || $i == 4} {set yend [expr {$yreset + 0.935}]}
    rect m4 [expr {$x($i) + 1.65}] [expr {$y(0) + 1.4}] [expr {$x($i) + 2.15}] $yend
    for {set j 1} {$j <= 5} {incr j} {
        rect m4 [expr {$x($i) + 1.0}] [expr {$y($j) - 1.5}] [expr {$x($i) + 1.7}] [expr {$y($j) + 1.5}]
    }
    stack [expr {$x($i) + 1.9}] [expr {$side eq "P" ? $ytopp : $ytopn}] 3 4
}

# the TOPN bus runs as far as the TOPP bus to keep the two top-plate loads equal
foreach ybus [list $ytopn $ytopp] {
    rect m3 [expr {$x(1) + 1.6}] [expr {$ybus - 0.3}] [expr {$x(8) + 2.2}] [expr {$ybus + 0.3}]
}
rect m3 [expr {$x(1) + 3.6}] [expr {$yguard - 0.25}] [expr {$x(7) + 4.2}] [expr {$yguard + 0.25}]
for {set i 0} {$i <= 8} {incr i} {
    set yend [expr {$i == 3 ? $yreset + 0.25 : $ytopp + 0.6}]
    rect m4 [expr {$x($i) + 3.6}] [expr {$y(0) - 1.0}] [expr {$x($i) + 4.2}] $yend
    if {$i >= 1 && $i <= 7} {stack [expr {$x($i) + 3.9}] $yguard 3 4}
}

# dummy plates to the shields and the side spines
for {set j 0} {$j <= 6} {incr j} {
    set y1 [expr {$y($j) - 1.0}]
    set y2 [expr {$y($j) + 1.0}]
    for {set i 0} {$i <= 9} {incr i} {
        if {![dummy $i $j]} continue
        if {$j < 6 || $i == 0 || $i == 9} {rect m4 [expr {$x($i) + 1.0}] $y1 [expr {$x($i) + 2.8}] $y2}
        if {$i < 9} {rect m4 [expr {$x($i) + 2.8}] $y1 [expr {$x($i) + 3.9}] $y2}
        if {$i > 0} {rect m4 [expr {$x($i) - 3.6}] $y1 [expr {$x($i) - 2.4}] $y2}
    }
    rect m4 -3.8 $y1 -2.4 $y2
    rect m4 [expr {$x(9) + 2.8}] $y1 [expr {$east - 0.4}] $y2
}
rect m4 -4.2 [expr {$ynt - 0.25}] -3.6 [expr {$y(6) + 1.0}]
rect m4 [expr {$east - 0.6}] [expr {$ynt - 0.25}] $east [expr {$y(6) + 1.0}]

# switch row: each pair is an nfet under a pfet, joined as a transmission gate
# The kit cells have their guard-ring centreline W/2 + 0.63 (nfet) and W/2 + 0.655 (pfet) from the
# origin. Diffusion ends 0.475 inside the nfet ring top and starts 0.835 above the pfet ring bottom.
set functions {SMP STR CRS}
array set signal {SMPP SP SMPN SN STRP RP STRN RN CRSP RN CRSN RP}
for {set k 0} {$k < 30} {incr k} {
    set g [lindex $groups [expr {$k / 6}]]
    set f [lindex $functions [expr {($k % 6) / 2}]]
    set side [lindex $sides [expr {$k % 2}]]
    set xk [expr {$xcentre + ($k - 14.5) * 2.4}]
    set pair($k) $xk
    set wn $width_n($g)
    set wp $width_p($g)
    place $nfet($g) $xk [expr {$ynt - $wn / 2. - 0.63}]
    place $pfet($g) $xk [expr {$ypb + $wp / 2. + 0.655}]

    # straps between the drains and sources, clear of the pfet gate contact
    set ntop [expr {$ynt - 0.475}]
    set pbottom [expr {$ypb + 0.835}]
    foreach s {-1 1} {
        set inner [expr {$xk + $s * 0.105}]
        set outer [expr {$xk + $s * 0.535}]
        rect m1 $inner [expr {$ntop - 0.15}] $outer $ntop
        rect m1 [expr {$xk + $s * 0.305}] [expr {$ntop - 0.15}] $outer [expr {$pbottom + 0.15}]
        rect m1 [expr {$xk + $s * 0.205}] $pbottom $outer [expr {$pbottom + 0.15}]
    }

    # gates to the south edge: nfet on met1, pfet on met2
    set ngate [expr {$ntop - $wn - 0.16}]
    rect m1 [expr {$xk - 0.145}] 0 [expr {$xk + 0.145}] [expr {$ngate - 0.05}]
    set ymid [expr {($ynt + $ypb) / 2.}]
    rect m1 [expr {$xk - 0.155}] [expr {$ymid - 0.16}] [expr {$xk + 0.155}] [expr {$ypb + 0.6}]
    pad via1 $xk $ymid 0.26
    rect m2 [expr {$xk - 0.13}] 0 [expr {$xk + 0.13}] [expr {$ymid + 0.16}]
    if {$side eq "N"} {
        set xp $pair([expr {$k - 1}])
        rect m1 [expr {$xp - 0.145}] 0.5 [expr {$xk + 0.145}] 0.8
        rect m2 [expr {$xp - 0.13}] 0.5 [expr {$xk + 0.13}] 0.8
    }

    # bottom plate to its join line, far side to its signal bus
    set ptop [expr {$pbottom + $wp}]
    set xb [expr {$xk - 0.32}]
    rect m1 [expr {$xb - 0.115}] [expr {$ptop - 0.05}] [expr {$xb + 0.115}] $yjoin($side)
    stack $xb $yjoin($side) 1 3
    set net $signal($f$side)
    rect m1 [expr {$xk + 0.205}] [expr {$ptop - 0.05}] [expr {$xk + 0.435}] $ysig($net)
    stack [expr {$xk + 0.32}] $ysig($net) 1 2
}

# join lines and one met4 riser a net up to its bus
foreach g $groups {
    set k0 [expr {6 * [lsearch $groups $g]}]
    set xa $pair($k0)
    set xe $pair([expr {$k0 + 5}])
    set riser(P) [expr {$xa - 1.12}]
    set riser(N) [expr {$xe + 0.48}]
    rect m3 [expr {$xa - 1.4}] [expr {$yjoin(P) - 0.2}] [expr {$pair([expr {$k0 + 4}]) - 0.07}] [expr {$yjoin(P) + 0.2}]
    rect m3 [expr {$pair([expr {$k0 + 1}]) - 0.57}] [expr {$yjoin(N) - 0.2}] [expr {$xe + 0.76}] [expr {$yjoin(N) + 0.2}]
    foreach side $sides {
        set xr $riser($side)
        rect m4 [expr {$xr - 0.2}] $yjoin($side) [expr {$xr + 0.2}] $busy($g$side)
        stack $xr $yjoin($side) 3 4
        stack $xr $busy($g$side) 3 4
        lappend busx($g$side) $xr
        set xs [lsort -real $busx($g$side)]
        rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$busy($g$side) - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$busy($g$side) + 0.15}]
    }
}
foreach net {SP SN RP RN} {
    rect m2 $west [expr {$ysig($net) - 0.15}] [expr {$pair(29) + 0.6}] [expr {$ysig($net) + 0.15}]
}

# well and substrate ties at every pair boundary, on met3 rails
set nwelltop [expr {$ypb + 2 * ($width_p(E) / 2. + 0.655) + 0.265}]
rect nwell [expr {$pair(0) - 1.6}] [expr {$ypb - 0.265}] [expr {$pair(29) + 1.6}] $nwelltop
for {set k -1} {$k < 30} {incr k} {
    set xb [expr {$xcentre + ($k - 13.5) * 2.4 - 1.2}]
    rect locali [expr {$xb - 0.4}] [expr {$ynt - 0.165}] [expr {$xb + 0.4}] [expr {$ynt + 0.165}]
    stack $xb $ynt 0 3
    rect locali [expr {$xb - 0.3}] [expr {$ypb - 0.165}] [expr {$xb + 0.3}] [expr {$ypb + 0.165}]
    stack $xb $ypb 0 3
}
rect m3 $west [expr {$ynt - 0.25}] $east [expr {$ynt + 0.25}]
rect m3 $west [expr {$ypb - 0.25}] [expr {$pair(29) + 1.45}] [expr {$ypb + 0.25}]
stack -3.9 $ynt 3 4
stack [expr {$east - 0.3}] $ynt 3 4

# top-plate reset pair, astride the shield between columns 3 and 4
# Drains sit 0.22 either side of each device centre, the gate contact 0.215 to 0.445 above it.
set xs [expr {$x(3) + 3.9}]
set yr [expr {$yreset + 0.84}]
place $reset [expr {$xs - 0.79}] $yr
place $reset [expr {$xs + 0.79}] $yr
set ys [expr {$yr - 0.155}]
stack [expr {$xs - 1.01}] $ys 1 4
stack [expr {$xs + 1.01}] $ys 1 4
rect m4 [expr {$x(3) + 1.65}] [expr {$ys - 0.25}] [expr {$xs - 1.01}] [expr {$ys + 0.25}]
rect m4 [expr {$xs + 1.01}] [expr {$ys - 0.25}] [expr {$x(4) + 2.15}] [expr {$ys + 0.25}]
stack $xs $yreset 0 4
rect m1 [expr {$xs - 0.685}] [expr {$ys - 0.16}] [expr {$xs + 0.685}] [expr {$ys + 0.16}]
stack $xs $ys 1 2
rect m2 [expr {$xs - 0.13}] $ys [expr {$xs + 0.13}] $top
rect m1 [expr {$xs - 0.935}] [expr {$yr + 0.215}] [expr {$xs + 0.935}] [expr {$yr + 0.445}]
rect m1 [expr {$xs - 0.935}] [expr {$yr + 0.215}] [expr {$xs - 0.645}] $top

# ports
pin VDD m3 $west [expr {$ypb - 0.25}] [expr {$west + 0.4}] [expr {$ypb + 0.25}]
pin VSS m3 $west [expr {$ynt - 0.25}] [expr {$west + 0.4}] [expr {$ynt + 0.25}]
foreach net {SP SN RP RN} {
    pin $net m2 $west [expr {$ysig($net) - 0.15}] [expr {$west + 0.4}] [expr {$ysig($net) + 0.15}]
}
pin VCM m2 [expr {$xs - 0.13}] [expr {$top - 0.3}] [expr {$xs + 0.13}] $top
pin RSTG m1 [expr {$xs - 0.935}] [expr {$top - 0.3}] [expr {$xs - 0.645}] $top
foreach g $groups {
    foreach f $functions {
        set k [expr {6 * [lsearch $groups $g] + 2 * [lsearch $functions $f]}]
        pin ${f}N_$g m1 [expr {$pair($k) - 0.145}] 0 [expr {$pair($k) + 0.145}] 0.3
        pin ${f}P_$g m2 [expr {$pair($k) - 0.13}] 0 [expr {$pair($k) + 0.13}] 0.3
    }
}
pin TOPP m3 [expr {$x(1) + 1.6}] [expr {$ytopp - 0.3}] [expr {$x(1) + 2.2}] [expr {$ytopp + 0.3}]
pin TOPN m3 [expr {$x(1) + 1.6}] [expr {$ytopn - 0.3}] [expr {$x(1) + 2.2}] [expr {$ytopn + 0.3}]

finish khuphase_dac
