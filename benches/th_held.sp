* th_held: held pair differences at the dac's sampling edge and at the first strobe, 300 to 900 mVpp

.param vid=0.9

* sampled at 0 degrees after a sample at -90, the longest fall of the low output among the phases tried
.param phase=0
.param previous=-90

.param idle=1
.param textra=0
.param tcycle={1u/12}
.param tfirst=20n
.param tsecond={tfirst+1u}
.param tr4={tsecond+4*tcycle}
.param tr5={tsecond+5*tcycle}
.param tr8={tsecond+8*tcycle}
.param vi={vid/2*cos(phase/57.29577951)}
.param vq={vid/2*sin(phase/57.29577951)}
.param vibefore={vid/2*cos(previous/57.29577951)}
.param vqbefore={vid/2*sin(previous/57.29577951)}
.param tinput={tfirst+6*tcycle}
.param vrun={vdd*(1-idle)}
.param vrunb={vdd*idle}

vsup vdd 0 {vdd}
vgnd vss 0 0

* mixer outputs through 10 kohm a pin, stepped while the first sample is held
vip ipsrc 0 pwl(0 {1.2+vibefore/2} {tinput} {1.2+vibefore/2} {tinput+1n} {1.2+vi/2})
vin insrc 0 pwl(0 {1.2-vibefore/2} {tinput} {1.2-vibefore/2} {tinput+1n} {1.2-vi/2})
vqp qpsrc 0 pwl(0 {1.2+vqbefore/2} {tinput} {1.2+vqbefore/2} {tinput+1n} {1.2+vq/2})
vqn qnsrc 0 pwl(0 {1.2-vqbefore/2} {tinput} {1.2-vqbefore/2} {tinput+1n} {1.2-vq/2})
rip ipsrc ip 10k
rin insrc in 10k
rqp qpsrc qp 10k
rqn qnsrc qn 10k

* control lines, 50 ohm and 1 ns edges, one conversion ahead of the measured one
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
rbias vdd ibias 10meg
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

.control
save v(track) v(ihp) v(ihn) v(qhp) v(qhn)
let tcycle = 1u/12
set bad = 0

* phase 0: the i pair carries the whole amplitude and the q pair sits at zero
foreach amplitude 300 600 900
  let vidnow = $amplitude/1000
  alterparam vid = $&vidnow
  reset
  tran 0.5n 1.55u

  let vhalf = vecmax(v(track))/2
  let tr4 = -1
  meas tran tr4 when v(track)=$&vhalf fall=last
  let tf4 = tr4 + tcycle/2
  let tf5 = tr4 + 1.5*tcycle
  let diffi = v(ihp) - v(ihn)
  let diffq = v(qhp) - v(qhn)
  let if4 = 1e9
  let if5 = 1e9
  let qf4 = 1e9
  let qf5 = 1e9
  meas tran if4 find diffi at=$&tf4
  meas tran if5 find diffi at=$&tf5
  meas tran qf4 find diffq at=$&tf4
  meas tran qf5 find diffq at=$&tf5
  if tr4 < 0 or abs(if4) > 10 or abs(if5) > 10 or abs(qf4) > 10 or abs(qf5) > 10
    set bad = 1
  end
  let held_f4 = 1000*if4
  let held_f5 = 1000*if5
  let zero_f4 = 1000*qf4
  let zero_f5 = 1000*qf5
  set held_f4_$amplitude = "$&held_f4"
  set held_f5_$amplitude = "$&held_f5"
  set zero_f4_$amplitude = "$&zero_f4"
  set zero_f5_$amplitude = "$&zero_f5"
end

if $bad = 0
  echo "held_f4_300_mv = $held_f4_300"
  echo "held_f4_600_mv = $held_f4_600"
  echo "held_f4_900_mv = $held_f4_900"
  echo "held_f5_300_mv = $held_f5_300"
  echo "held_f5_600_mv = $held_f5_600"
  echo "held_f5_900_mv = $held_f5_900"
  echo "zero_f4_300_mv = $zero_f4_300"
  echo "zero_f4_600_mv = $zero_f4_600"
  echo "zero_f4_900_mv = $zero_f4_900"
  echo "zero_f5_300_mv = $zero_f5_300"
  echo "zero_f5_600_mv = $zero_f5_600"
  echo "zero_f5_900_mv = $zero_f5_900"
else
  echo "error: held levels not measured"
end
.endc

.end
