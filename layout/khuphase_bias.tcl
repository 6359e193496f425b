source [file join [file dirname [info script]] common.tcl]

# device cells, nfets with their gate contacts on top and pfets with theirs below, facing the channel
set nfet {sky130::sky130_fd_pr__nfet_01v8}
set pfet {sky130::sky130_fd_pr__pfet_01v8}
set cell(twin) [device nfet_01v8 w 1 l 2 nf 2 botc 0 viagb 100]
set cell(cascode) [device nfet_01v8 w 2 l 1 botc 0 viagb 100]
set cell(diode) [device nfet_01v8 w 2 l 2 botc 0 viagb 100]
set cell(common) [device nfet_01v8_lvt w 5 l 1 nf 4 botc 0 viagb 100]
set cell(follower) [device nfet_01v8 w 5 l 1 nf 4 botc 0 viagb 100]
set cell(ndecap) [device nfet_01v8 w 8 l 8 botc 0 viagb 100]
set cell(nclamp) [device nfet_01v8 w 0.42 l 0.15 botc 0 viagb 100]
set cell(mirror) [device pfet_01v8 w 2 l 2 nf 2 topc 0 viagt 100]
set cell(pdecap) [device pfet_01v8 w 8 l 8 topc 0 viagt 100]
set cell(pclamp) [device pfet_01v8 w 0.42 l 0.15 topc 0 viagt 100]
set cell(inverter) [device pfet_01v8 w 0.84 l 0.15 topc 0 viagt 100]
set cell(vcm) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 25 l 25]

load khuphase_bias

# floor plan (um): vss rail, nfet row, channel of tracks, pfet row and vdd rail, with the vcm capacitor east of the rows
set west -1.0
set yvss 0.0
set yn 5.5
set yp 19.9
set yvdd 25.5
set ycap 13.0
foreach {net y} {PD 11.0 PDB 11.6 IBIAS 12.2 CASC 12.8 VBP 14.0 VBN 14.6 VCM 15.2 VG 15.8 VCMR 16.4} {
    set track($net) $y
}

# kit cell offsets from the origin (half width of the ring, stripe places, stripe ends, gate pad centre, ring bar)
# The nfet diffusion is centred 0.155 below the origin and the pfet diffusion 0.18 above it.
array set ring {twin 2.945 cascode 1.3 diode 1.8 common 3.235 follower 3.235 ndecap 4.8
                nclamp 0.875 mirror 2.945 pdecap 4.8 pclamp 0.875 inverter 0.875}
array set stripes {twin {-2.29 0 2.29} cascode {-0.645 0.645} diode {-1.145 1.145}
                   common {-2.58 -1.29 0 1.29 2.58} follower {-2.58 -1.29 0 1.29 2.58}
                   ndecap {-4.145 4.145}
                   nclamp {-0.22 0.22} mirror {-2.29 0 2.29} pdecap {-4.145 4.145}
                   pclamp {-0.22 0.22} inverter {-0.22 0.22}}
array set ends {twin {-0.655 0.345} cascode {-1.155 0.845} diode {-1.155 0.845}
                common {-2.655 2.345} follower {-2.655 2.345} ndecap {-4.155 3.845} nclamp {-0.365 0.055}
                mirror {-0.82 1.18} pdecap {-3.82 4.18} pclamp {-0.03 0.39} inverter {-0.24 0.6}}
array set pad {twin 0.62 cascode 1.12 diode 1.12 common 2.62 follower 2.62 ndecap 4.12 nclamp 0.33
               mirror -1.14 pdecap -4.14 pclamp -0.35 inverter -0.56}
array set padspan {twin 2.125 common 2.415 follower 2.415 mirror 2.125}
array set bar {twin -1.13 cascode -1.63 diode -1.63 common -3.13 follower -3.13 ndecap -4.63
               nclamp -0.84 mirror 1.655 pdecap 4.655 pclamp 0.865 inverter 1.075}

# each row: device, kind, net of every stripe from the west (VSS and VDD strapped to the ring), gate net,
# and the place of the gate riser from the device centre
# Each finger of MN1, MN3, MP1, MP2 and MP4 has one open end and one shared strip, like the comparator's
# tail fingers, so that all see the same diffusion stress. MN1 (A) and MN3 (B) are drawn as AB and BA
# in two diffusions beside their cascode MN2. MP1 (A) and MP2 (B) are drawn as AB and BA about one
# diffusion of MP4 and a dummy finger (drain on VDD), which lie 1.145 um either side of the
# reference's centroid, so that MP4's finger sees the reference's stress.
# The VCM follower MNF is three copies of its gate's replica MNA, and the sink MN11 three copies of
# its replica MN6, each copy four fingers in one diffusion like its replica, so that all see the
# same stress.
set nrow {
    MNI nclamp {PDB VSS} PD 0
    MN7 nclamp {IBIAS VSS} PD 0
    MN2 cascode {IBIAS CASC} VG 0
    MN1_MN3 twin {CASC VSS VBP} IBIAS -1.145
    MN3_MN1 twin {VBP VSS CASC} IBIAS 1.145
    MN4 diode {VBN VSS} VBN 0
    MN8 nclamp {VBN VSS} PD 0
    MC1 ndecap {VSS VSS} VBN 0
    MN6 common {VCMR VSS VCMR VSS VCMR} VCMR 0
    MNA follower {VCMR VG VCMR VG VCMR} VG 0
    MNF_1 follower {VCM VDD VCM VDD VCM} VG 0
    MNF_2 follower {VCM VDD VCM VDD VCM} VG 0
    MNF_3 follower {VCM VDD VCM VDD VCM} VG 0
    MN11_1 common {VCM VSS VCM VSS VCM} VCM 0
    MN11_2 common {VCM VSS VCM VSS VCM} VCM 0
    MN11_3 common {VCM VSS VCM VSS VCM} VCM 0
    MN12 nclamp {VG VSS} PD 0
    MN10 nclamp {VCM VSS} PD 0
}
set prow {
    MPI inverter {PDB VDD} PD 0
    MP5 pclamp {VBP VDD} PDB 0
    MP1_MP2 mirror {VBP VDD VBN} VBP 0
    MPD_MP4 mirror {VDD VDD VG} VBP 0
    MP2_MP1 mirror {VBN VDD VBP} VBP 0
    MC2 pdecap {VDD VDD} VBP 1.0
}

# kit cells whose fingers share one diffusion
array set shared {twin {nfet_01v8 1 2} common {nfet_01v8_lvt 5 1} follower {nfet_01v8 5 1} mirror {pfet_01v8 2 2}}

# a diode-connected device joins the strips of its gate net to the gate riser on met2 inside its ring
array set diode_of {MN4 1 MN6 1 MNA 1 MN11_1 1 MN11_2 1 MN11_3 1}

foreach row {n p} {
    set edge 0.0
    set yo [expr {$row eq "n" ? $yn : $yp}]
    set supply [expr {$row eq "n" ? "VSS" : "VDD"}]
    set yrail [expr {$row eq "n" ? $yvss : $yvdd}]
    foreach {device kind nets gate riser} [set ${row}row] {
        set xc [expr {$edge + $ring($kind)}]
        set edge [expr {$xc + $ring($kind) + 0.6}]
        place $cell($kind) $xc $yo
        if {[info exists shared($kind)]} {
            stress {*}$shared($kind) [lrepeat [expr {[llength $nets] - 1}] $gate] $nets
        }
        lassign $ends($kind) bottom top
        set ymid [expr {$yo + ($bottom + $top) / 2.}]
        set ybar [expr {$yo + $bar($kind)}]
        set ypad [expr {$yo + $pad($kind)}]
        set xright($device) [expr {$xc + $ring($kind)}]

        # ring to its rail, supply stripes to the ring
        vline m1 $xc $ybar $yrail
        stack $xc $yrail 1 2
        set joined {}
        foreach dx $stripes($kind) net $nets {
            set x [expr {$xc + $dx}]
            if {$net eq $supply} {
                set yend [expr {$row eq "n" ? $yo + $bottom + 0.05 : $yo + $top - 0.05}]
                vline m1 $x $ybar $yend 0.23
            } elseif {[info exists diode_of($device)] && $net eq $gate} {
                stack $x $ymid 1 2
                lappend joined $x
            } elseif {$net eq "VDD"} {
                stack $x $ymid 1 3
                vline m3 $x $ymid $yvdd
                stack $x $yvdd 2 3
                set xvdd $xc
            } else {
                stack $x $ymid 1 3
                stack $x $track($net) 2 3
                vline m3 $x $ymid $track($net)
                lappend reach($net) $x
            }
        }

        # gate pads joined where there are several, then one riser to the gate's track
        if {[info exists padspan($kind)]} {
            hline m1 [expr {$xc - $padspan($kind)}] [expr {$xc + $padspan($kind)}] $ypad 0.23
        }
        set xg [expr {$xc + $riser}]
        vline m1 $xg $ypad $track($gate)
        stack $xg $track($gate) 1 2
        lappend reach($gate) $xg
        if {$joined ne {}} {
            set yjoin [expr {$ypad + 0.9}]
            lappend joined $xg
            hline m2 [tcl::mathfunc::min {*}$joined] [tcl::mathfunc::max {*}$joined] $yjoin
            foreach x [lrange $joined 0 end-1] {vline m2 $x $ymid $yjoin}
            stack $xg $yjoin 1 2
        }
    }
}
rect nwell -0.3 [expr {$yp - 2.0}] [expr {$xright(MC2) + 0.2}] [expr {$yp + 2.0}]

# the vcm capacitor east of the rows: its link to the VCM track 1.255 um east of MN10's ring, the
# VBP and VBN ports 1.5 um east of the link
set xlink [expr {$xright(MN10) + 1.255}]
set xcap [expr {$xlink + 15.5}]
set xeast [expr {$xlink + 1.5}]

# rails, and each track from its first connection to its last, the ports' tracks out to the edges
hline m2 $west [expr {$xcap + 12.0}] $yvss 0.5
hline m2 $west [expr {max($xright(MC2), $xvdd + 3.0)}] $yvdd 0.5
foreach net {PD IBIAS} {lappend reach($net) $west}
foreach net {VBP VBN} {lappend reach($net) $xeast}
lappend reach(VCM) $xlink
foreach net [array names track] {
    hline m2 [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)] $track($net)
}

# the vcm capacitor: bottom plate down to the vss rail, top plate to the end of the vcm track on met4
# The met3 of the track's stack keeps the 1.34 um that unrelated met3 needs from the capacitor.
place $cell(vcm) $xcap $ycap
foreach dx {-12.0 -4.0 4.0 12.0} {
    set x [expr {$xcap + $dx}]
    vline m3 $x [expr {$yvss - 0.25}] [expr {$ycap - 12.6}]
    stack $x $yvss 2 3
}
stack $xlink $track(VCM) 2 4
hline m4 $xlink [expr {$xcap - 12.8}] $track(VCM)

# ports
pin VSS m2 $west [expr {$yvss - 0.25}] [expr {$west + 0.4}] [expr {$yvss + 0.25}]
pin VDD m2 $west [expr {$yvdd - 0.25}] [expr {$west + 0.4}] [expr {$yvdd + 0.25}]
foreach net {PD IBIAS} {
    pin $net m2 $west [expr {$track($net) - 0.19}] [expr {$west + 0.4}] [expr {$track($net) + 0.19}]
}
foreach net {VBP VBN} {
    pin $net m2 [expr {$xeast - 0.4}] [expr {$track($net) - 0.19}] $xeast [expr {$track($net) + 0.19}]
}
pin VCM m4 [expr {$xlink + 0.5}] [expr {$track(VCM) - 0.25}] [expr {$xlink + 1.0}] [expr {$track(VCM) + 0.25}]

finish khuphase_bias
