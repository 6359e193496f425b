* held path of both channels: control lines, bias, track-and-holds, comparators and the dac stand-in
* (the including deck sets the timing parameters and drives ip, in, qp and qn)

* control lines, 50 ohm and 1 ns edges, one conversion ahead of the measured one; with idle=0 the
* sinks stay on from its r8, and the track and the dac's sample side start there
vtrack trackdrv 0 pwl(0 0 {tfirst} 0 {tfirst+1n} {vdd} {tfirst+4*tcycle} {vdd} {tfirst+4*tcycle+1n} 0
+ {tfirst+8*tcycle} 0 {tfirst+8*tcycle+1n} {vrun} {tsecond} {vrun} {tsecond+1n} {vdd} {tr4} {vdd} {tr4+1n} 0)
venable endrv 0 pwl(0 0 {tfirst} 0 {tfirst+1n} {vdd} {tfirst+8*tcycle} {vdd} {tfirst+8*tcycle+1n} {vrun}
+ {tsecond} {vrun} {tsecond+1n} {vdd} {tr8+textra} {vdd} {tr8+textra+1n} 0)
vcompare cmpdrv 0 pwl(0 0 {tfirst+4*tcycle} 0 {tfirst+4*tcycle+1n} {vdd} {tfirst+8*tcycle} {vdd}
+ {tfirst+8*tcycle+1n} 0 {tr4} 0 {tr4+1n} {vdd} {tr8+textra} {vdd} {tr8+textra+1n} 0)
rtrack trackdrv track 50
renable endrv en 50
rcompare cmpdrv cmp_en 50

* bottom-plate switch lines, break before make by 2 ns
vsample smpdrv 0 pwl(0 0 {tfirst+2n} 0 {tfirst+3n} {vdd} {tfirst+5*tcycle} {vdd} {tfirst+5*tcycle+1n} 0
+ {tfirst+8*tcycle+2n} 0 {tfirst+8*tcycle+3n} {vrun} {tsecond+2n} {vrun} {tsecond+3n} {vdd}
+ {tr5+textra} {vdd} {tr5+textra+1n} 0)
vsampleb smpbdrv 0 pwl(0 {vdd} {tfirst+2n} {vdd} {tfirst+3n} 0 {tfirst+5*tcycle} 0 {tfirst+5*tcycle+1n} {vdd}
+ {tfirst+8*tcycle+2n} {vdd} {tfirst+8*tcycle+3n} {vrunb} {tsecond+2n} {vrunb} {tsecond+3n} 0
+ {tr5+textra} 0 {tr5+textra+1n} {vdd})
vref refdrv 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst+1n} 0 {tfirst+5*tcycle+2n} 0 {tfirst+5*tcycle+3n} {vdd}
+ {tfirst+8*tcycle} {vdd} {tfirst+8*tcycle+1n} {vrunb} {tsecond} {vrunb} {tsecond+1n} 0
+ {tr5+textra+2n} 0 {tr5+textra+3n} {vdd})
vrefb refbdrv 0 pwl(0 0 {tfirst} 0 {tfirst+1n} {vdd} {tfirst+5*tcycle+2n} {vdd} {tfirst+5*tcycle+3n} 0
+ {tfirst+8*tcycle} 0 {tfirst+8*tcycle+1n} {vrun} {tsecond} {vrun} {tsecond+1n} {vdd}
+ {tr5+textra+2n} {vdd} {tr5+textra+3n} 0)
rsample smpdrv smp 50
rsampleb smpbdrv smpb 50
rref refdrv ref 50
rrefb refbdrv refb 50

* bias from its own cell
ibias vdd ibias 1u
vpd pd 0 0
xbias vdd vss ibias pd vbn vbp vcm khuphase_bias

xthi vdd vss ip in track en vbn ihp ihn khuphase_th
xthq vdd vss qp qn track en vbn qhp qhn khuphase_th

* comparators with the strobe held low; the dac-side pair sits at vcm for its share of the bias load
xci1 vdd vss ihp ihn vss cmp_en vbp ci1 khuphase_comp
xcq1 vdd vss qhp qhn vss cmp_en vbp cq1 khuphase_comp
xci2 vdd vss vcm vcm vss cmp_en vbp ci2 khuphase_comp
xcq2 vdd vss vcm vcm vss cmp_en vbp cq2 khuphase_comp

* wiring between the blocks and at both dac ports
cwihp ihp vss 45f
cwihn ihn vss 45f
cwqhp qhp vss 45f
cwqhn qhn vss 45f

* dac stand-in, each side: one cap_mim_m3_1 of the 20 units' area (0.79 pF, top plate on vss) with 30 fF of bottom plate, behind sample, straight and crossed switch pairs of the five groups' summed widths (W 7/L 0.35 and W 3.24/L 0.15)
xcip vss bip sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75 MF=1 m=1
xcin vss bin sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75 MF=1 m=1
xcqp vss bqp sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75 MF=1 m=1
xcqn vss bqn sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75 MF=1 m=1
cbip bip vss 30f
cbin bin vss 30f
cbqp bqp vss 30f
cbqn bqn vss 30f

.subckt th_sample_switch a b gn gp vdd vss
xn a gn b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.24 nf=1 ad='3.24*0.29' as='3.24*0.29' pd='2*(3.24+0.29)'
+ ps='2*(3.24+0.29)' nrd='0.29/3.24' nrs='0.29/3.24' sa=0 sb=0 sd=0 mult=1 m=1
xp a gp b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7 nf=1 ad='7*0.29' as='7*0.29' pd='2*(7+0.29)' ps='2*(7+0.29)'
+ nrd='0.29/7' nrs='0.29/7' sa=0 sb=0 sd=0 mult=1 m=1
.ends

xsip ihp bip smp smpb vdd vss th_sample_switch
xsin ihn bin smp smpb vdd vss th_sample_switch
xsqp qhp bqp smp smpb vdd vss th_sample_switch
xsqn qhn bqn smp smpb vdd vss th_sample_switch

* dac_i at k=+1 and dac_q at k=-1, as from r8 through step 1
xrip qhp bip ref refb vdd vss th_sample_switch
xrin qhn bin ref refb vdd vss th_sample_switch
xrqp ihn bqp ref refb vdd vss th_sample_switch
xrqn ihp bqn ref refb vdd vss th_sample_switch
xoip qhn bip vss vdd vdd vss th_sample_switch
xoin qhp bin vss vdd vdd vss th_sample_switch
xoqp ihp bqp vss vdd vdd vss th_sample_switch
xoqn ihn bqn vss vdd vdd vss th_sample_switch

* the switch pedestal at r4 is near 20 mV, and the default tolerance moves it by up to 0.3 mV between runs
.option reltol=1e-4
.options klu
