source [file join [file dirname [info script]] common.tcl]

# the kit's MOS cells are symmetric, so only the hold capacitor needs a mirrored copy for the negative half
proc place_mirrored {cell x y} {
    box values 0 0 0 0
    getcell $cell h child 0 0 parent [um $x] [um $y]
}

# device cells
set follower [device nfet_01v8_lvt w 10 l 0.5 nf 4 botc 0 viagb 80]
set switch [device pfet_01v8_lvt w 10 l 0.35 topc 0 viagl 100 viagr 100]
set hold [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
set sink_switch [device nfet_01v8 w 1 l 0.15 botc 0 viagb 100]
set sink [device nfet_01v8 w 4 l 2 botc 0 viagb 100]
set boost_sink [device nfet_01v8 w 6 l 2 nf 2 botc 0 viagb 100]
set logic(p1) [device pfet_01v8 w 1 l 0.15 botc 0 viagb 100]
set logic(p84) [device pfet_01v8 w 0.84 l 0.15 botc 0 viagb 100]
set logic(n42) [device nfet_01v8 w 0.42 l 0.15 topc 0 viagt 100]
set logic(n84) [device nfet_01v8 w 0.84 l 0.15 topc 0 viagt 100]

load khuphase_th

# floor plan (um): control row at the south, sinks, the shared follower row, hold capacitors at the north
set west -29.5
set east 29.5
set yvdd 0.0
set yvss 9.0
set ysinkvss 10.5
set ysink 15.0
set yfollow 28.0
set ycap 48.0
set yswitch 44.0
set xcap 11.5
set xswitch 25.0
set xtrackb 28.0
set xwell 25.89
set xenable 5.2
set xboost 8.0
foreach {net y} {TRACK 3.0 trackb 3.6 enable 4.2 enb 4.8 boostb 5.4 boost 6.0 EN 6.6} {set track($net) $y}
set yvbn 19.6
set yenable 20.3
set yboost 21.0

# supplies: vdd rail on met3, vss rails and spine on met4
rect m3 $west [expr {$yvdd - 0.3}] $east [expr {$yvdd + 0.3}]
rect m4 -7.5 [expr {$yvss - 0.25}] 7.5 [expr {$yvss + 0.25}]
rect m4 $west [expr {$ysinkvss - 0.25}] $east [expr {$ysinkvss + 0.25}]
vline m4 0 [expr {$yvss - 0.25}] [expr {$ycap - 9.5}] 0.6

# control row: each column a pfet under an nfet with a shared gate
# Rings are tied on the side facing their rail, and gate contacts face the channel of tracks between the rows.
# Kit cell offsets from the origin: stripes 0.22 either side, pfet ring bar 1.075 (W 0.84) or 1.155 (W 1)
# below, nfet ring bar 0.84 (W 0.42) or 1.05 (W 0.84) above.
# The last two fields name the nfet source and whether the nfet drain joins the pfet drain.
set columns {
    -6.5 p84 n42 EN enb vss 1
    -3.9 p84 n42 enb enable vss 1
    -1.3 p1 n42 TRACK trackb vss 1
     1.3 p84 n84 enable boostb stack 1
     3.9 p84 n84 trackb boostb vss 0
     6.5 p84 n42 boostb boost vss 1
}
array set pbar {p1 1.155 p84 1.075}
array set pstripe {p1 {-0.68 0.32} p84 {-0.6 0.24}}
array set ppad {p1 0.64 p84 0.56}
array set nbar {n42 0.84 n84 1.05}
array set nstripe {n42 {-0.055 0.365} n84 {-0.265 0.575}}
array set npad {n42 -0.33 n84 -0.54}
rect nwell -7.7 -0.4 7.7 2.7
foreach {xc p n gate drain source joined} $columns {
    set yp [expr {$yvdd + $pbar($p)}]
    set yn [expr {$yvss - $nbar($n)}]
    place $logic($p) $xc $yp
    place $logic($n) $xc $yn
    lassign $pstripe($p) pb pt
    lassign $nstripe($n) nb nt
    set pmid [expr {$yp + ($pb + $pt) / 2.}]
    set nmid [expr {$yn + ($nb + $nt) / 2.}]

    # rails: ring ties and source straps
    stack [expr {$xc + 0.45}] $yvdd 1 3
    rect m1 [expr {$xc + 0.105}] $yvdd [expr {$xc + 0.335}] [expr {$yp + $pb + 0.05}]
    stack [expr {$xc + 0.45}] $yvss 1 4
    if {$source eq "vss"} {
        rect m1 [expr {$xc + 0.105}] [expr {$yn + $nt - 0.05}] [expr {$xc + 0.335}] $yvss
    }

    # gate line, then the drain line jogged west of the gate
    vline m1 $xc [expr {$yp + $ppad($p)}] [expr {$yn + $npad($n)}] 0.23
    stack $xc $track($gate) 1 2
    set xd [expr {$xc - 0.8}]
    hline m1 [expr {$xd - 0.115}] [expr {$xc - 0.105}] $pmid 0.23
    if {$joined} {
        vline m1 $xd $pmid $nmid 0.23
        hline m1 [expr {$xd - 0.115}] [expr {$xc - 0.105}] $nmid 0.23
    } else {
        vline m1 $xd $pmid $track($drain) 0.23
    }
    stack $xd $track($drain) 1 2
}

# the series pair of the nand joined in the nfet row
set ystack [expr {$yvss - $nbar(n84) + 0.155}]
hline m1 1.405 3.795 $ystack 0.23

# channel tracks
hline m2 $west -1.3 $track(TRACK)
hline m2 [expr {-$xtrackb}] $xtrackb $track(trackb)
hline m2 [expr {-$xenable}] $xenable $track(enable)
hline m2 -7.3 -3.9 $track(enb)
hline m2 0.5 6.5 $track(boostb)
hline m2 [expr {-$xboost}] $xboost $track(boost)
hline m2 -6.5 $east $track(EN)

# sinks, each half from the follower outwards: mirror (sap), enable, boost enable, boost sink (sbp)
# Neighbouring stripes share a net and are strapped across the rings on met1.
# All four kit cells have their diffusion centred 0.155 below the origin.
set ystrap [expr {$ysink - 0.155}]
foreach side {P N} s {-1 1} {
    set x1 [expr {$s * 7.0}]
    set x2 [expr {$s * 10.275}]
    set x3 [expr {$s * 12.625}]
    set x4 [expr {$s * 17.045}]
    place $sink $x1 $ysink
    place $sink_switch $x2 $ysink
    place $sink_switch $x3 $ysink
    place $boost_sink $x4 $ysink
    stress nfet_01v8 6 2 {VBN VBN} [list VSS sb[string tolower $side] VSS]

    # straps: sap, output, sbp
    hline m1 [expr {$x1 + $s * 1.145}] [expr {$x2 - $s * 0.22}] $ystrap 0.23
    hline m1 [expr {$x2 + $s * 0.22}] [expr {$x3 - $s * 0.22}] $ystrap 0.23
    hline m1 [expr {$x3 + $s * 0.22}] [expr {$x4 - $s * 2.29}] $ystrap 0.23
    name [expr {$side eq "P" ? "sap" : "san"}] m1 [expr {($x1 + $s * 1.145 + $x2 - $s * 0.22) / 2.}] $ystrap
    set ylink [expr {$ystrap + 1.5}]
    stack [expr {$x4 - $s * 2.29}] $ylink 1 2
    stack [expr {$x4 + $s * 2.29}] $ylink 1 2
    hline m2 [expr {$x4 - $s * 2.29}] [expr {$x4 + $s * 2.29}] $ylink

    # sources to the rings, rings to the vss rail
    vline m1 [expr {$x1 - $s * 1.145}] [expr {$ysink - 2.6}] [expr {$ysink - 2.1}] 0.23
    vline m1 $x4 [expr {$ysink - 3.6}] [expr {$ysink - 3.1}] 0.23
    foreach x [list $x1 $x2 $x3 $x4] bar {2.63 1.13 1.13 3.63} {
        vline m1 $x $ysinkvss [expr {$ysink - $bar}]
        stack $x $ysinkvss 1 4
    }

    # gates up to their tracks
    foreach x [list $x1 [expr {$x4 - 1.145}] [expr {$x4 + 1.145}] $x2 $x3] \
            pad {2.12 3.12 3.12 0.62 0.62} ytop [list $yvbn $yvbn $yvbn $yenable $yboost] {
        vline m1 $x [expr {$ysink + $pad}] $ytop
        stack $x $ytop 1 2
    }
    hline m2 [expr {$s * $xenable}] $x2 $yenable
    hline m2 [expr {$s * $xboost}] $x3 $yboost
    stack [expr {$s * $xenable}] $yenable 2 3
    stack [expr {$s * $xboost}] $yboost 2 3
    stack [expr {$s * $xenable}] $track(enable) 2 3
    stack [expr {$s * $xboost}] $track(boost) 2 3
    vline m3 [expr {$s * $xenable}] $track(enable) $yenable
    vline m3 [expr {$s * $xboost}] $track(boost) $yboost

    # output from the strap up to the follower row
    set xout($side) [expr {$s * 11.45}]
    stack $xout($side) $ystrap 1 3
}
hline m2 $west 18.19 $yvbn

# followers: two diffusions of four 10 um fingers, ABBA west of BAAB, A driving OUTP from hp and
# B driving OUTN from hn
# Each side then owns two end and two inner fingers, so the drawn sa and sb match. The two cells
# share the guard-ring bar on the axis, which must overlap exactly (Magic rejects partly overlapping
# contacts between subcells), and their bottom-bar vias stop short of it to keep the mcon spacing.
set xhalf 2.15
set ydiff [expr {$yfollow - 0.155}]
place $follower [expr {-$xhalf}] $yfollow
stress nfet_01v8_lvt 10 0.5 {hp hn hn hp} {OUTP VDD OUTN VDD OUTP}
place $follower $xhalf $yfollow
stress nfet_01v8_lvt 10 0.5 {hn hp hp hn} {OUTN VDD OUTP VDD OUTN}

# sources and drains: one m2 bar a net, stripes 0.79 apart
set ybar(OUTP) [expr {$ydiff + 3.0}]
set ybar(VDD) $ydiff
set ybar(OUTN) [expr {$ydiff - 3.0}]
foreach xc [list [expr {-$xhalf}] $xhalf] nets {{OUTP VDD OUTN VDD OUTP} {OUTN VDD OUTP VDD OUTN}} {
    for {set k 0} {$k <= 4} {incr k} {
        set net [lindex $nets $k]
        stack [expr {$xc + 0.79 * ($k - 2)}] $ybar($net) 1 2
    }
}
hline m2 $xout(P) $xhalf $ybar(OUTP)
hline m2 [expr {-$xhalf}] $xout(N) $ybar(OUTN)
hline m2 [expr {-$xhalf - 0.79}] [expr {$xhalf + 0.79}] $ybar(VDD)
foreach side {P N} net {OUTP OUTN} {
    stack $xout($side) $ybar($net) 2 3
    vline m3 $xout($side) $ystrap $ybar($net)
}
stack 0 $ybar(VDD) 2 3
vline m3 0 $yvdd $ybar(VDD)
set yring [expr {$yfollow - 5.63}]
foreach x [list [expr {-$xhalf}] $xhalf] {stack $x $yring 1 4}
hline m4 [expr {-$xhalf}] $xhalf $yring

# gates: A fingers to the hp bar, B fingers to the hn bar above it
set yhp [expr {$yfollow + 6.6}]
set yhn [expr {$yfollow + 7.4}]
foreach xc [list [expr {-$xhalf}] $xhalf] gates {{hp hn hn hp} {hn hp hp hn}} {
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$xc + 0.79 * ($i - 1.5)}]
        set ytop [expr {[lindex $gates $i] eq "hp" ? $yhp : $yhn}]
        vline m1 $x [expr {$yfollow + 5.0}] $ytop
        stack $x $ytop 1 2
    }
}
set yhold [expr {$ycap - 11.7}]
set xgate [expr {$xhalf + 0.395}]
hline m2 -4.3 $xgate $yhp
hline m2 [expr {-$xgate}] 4.3 $yhn
vline m2 -4.3 $yhp $yhold
vline m2 4.3 $yhn $yhold
name hp m2 -3.5 $yhp
name hn m2 3.5 $yhn

# hold capacitors side by side, bottom plates joined to the spine between them
# The met3 of the top-plate stacks keeps the 1.34 um that unrelated met3 needs from the capacitor.
place $hold [expr {-$xcap}] $ycap
place_mirrored $hold $xcap $ycap
rect m4 -1.07 [expr {$ycap - 10.5}] 1.07 [expr {$ycap - 9.5}]
foreach x {-4.3 4.3} {
    stack $x $yhold 2 4
    vline m4 $x $yhold [expr {$ycap - 9.5}]
}

# input switches beside the capacitors: drain to the top plate on met4, source to the input pin,
# well ring to vdd, gate to trackb
foreach side {P N} s {-1 1} {
    set xs [expr {$s * $xswitch}]
    place $switch $xs $yswitch
    set xdrain [expr {$xs - $s * 0.32}]
    set xsource [expr {$xs + $s * 0.32}]
    stack $xdrain [expr {$yswitch + 3.0}] 1 4
    hline m4 $xdrain [expr {$s * ($xcap + 10.3)}] [expr {$yswitch + 3.0}]
    stack $xsource [expr {$yswitch - 3.0}] 1 2
    hline m2 $xsource [expr {$s * $east}] [expr {$yswitch - 3.0}]
    stack [expr {$s * $xwell}] [expr {$yswitch - 4.0}] 1 3
    vline m3 [expr {$s * $xwell}] $yvdd [expr {$yswitch - 4.0}]
    set ygate [expr {$yswitch - 6.7}]
    vline m1 $xs $ygate [expr {$yswitch - 5.1}]
    stack $xs $ygate 1 2
    hline m2 $xs [expr {$s * $xtrackb}] $ygate
    stack [expr {$s * $xtrackb}] $ygate 2 3
    stack [expr {$s * $xtrackb}] $track(trackb) 2 3
    vline m3 [expr {$s * $xtrackb}] $track(trackb) $ygate
}

# ports
pin VDD m3 $west [expr {$yvdd - 0.3}] [expr {$west + 0.4}] [expr {$yvdd + 0.3}]
pin VSS m4 $west [expr {$ysinkvss - 0.25}] [expr {$west + 0.4}] [expr {$ysinkvss + 0.25}]
pin INP m2 $west [expr {$yswitch - 3.15}] [expr {$west + 0.4}] [expr {$yswitch - 2.85}]
pin INN m2 [expr {$east - 0.4}] [expr {$yswitch - 3.15}] $east [expr {$yswitch - 2.85}]
pin TRACK m2 $west [expr {$track(TRACK) - 0.15}] [expr {$west + 0.4}] [expr {$track(TRACK) + 0.15}]
pin EN m2 [expr {$east - 0.4}] [expr {$track(EN) - 0.15}] $east [expr {$track(EN) + 0.15}]
pin VBN m2 $west [expr {$yvbn - 0.15}] [expr {$west + 0.4}] [expr {$yvbn + 0.15}]
pin OUTP m3 [expr {$xout(P) - 0.15}] 22.0 [expr {$xout(P) + 0.15}] 22.4
pin OUTN m3 [expr {$xout(N) - 0.15}] 20.0 [expr {$xout(N) + 0.15}] 20.4

finish khuphase_th
