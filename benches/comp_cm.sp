* comp_cm: comparator decisions at 0.45 V and 0.85 V input common mode

.param cmlow=0.45 cmhigh=0.85 vid=2m
.param tcycle=83.333n tfirst=300n tchange=20n
.param ta={tfirst+2*tcycle-tchange} tb={tfirst+3*tcycle-tchange}
.param tc={tfirst+4*tcycle-tchange} td={tfirst+6*tcycle-tchange}
.param te={tfirst+7*tcycle-tchange}

vsup vdd 0 {vdd}
vgnd vss 0 0

* bias from its own cell
ibias 0 ibias 1u
vpd pd 0 0
xbias vdd vss ibias pd vbn vbp vcm khuphase_bias

* sources through 10 kOhm a pin
vsrcp srcp 0 pwl(0 {cmlow-vid/2} {ta} {cmlow-vid/2} {ta+1n} {cmlow+vid/2} {tb} {cmlow+vid/2} {tb+1n} {cmlow-vid/2}
+ {tc} {cmlow-vid/2} {tc+1n} {cmhigh-vid/2} {td} {cmhigh-vid/2} {td+1n} {cmhigh+vid/2} {te} {cmhigh+vid/2} {te+1n} {cmhigh-vid/2})
vsrcn srcn 0 pwl(0 {cmlow+vid/2} {ta} {cmlow+vid/2} {ta+1n} {cmlow-vid/2} {tb} {cmlow-vid/2} {tb+1n} {cmlow+vid/2}
+ {tc} {cmlow+vid/2} {tc+1n} {cmhigh+vid/2} {td} {cmhigh+vid/2} {td+1n} {cmhigh-vid/2} {te} {cmhigh-vid/2} {te+1n} {cmhigh+vid/2})
rsrcp srcp inp 10k
rsrcn srcn inn 10k

* top-plate stand-in, 0.6 pF a side
xplatep inp vss sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1
xplaten inn vss sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1

* strobe and enable through 50 Ohm, 1 ns edges
vstrobe strobedrv 0 pulse(0 {vdd} {tfirst} 1n 1n {tcycle/2-1n} {tcycle})
venable endrv 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
rstrobe strobedrv strobe 50
renable endrv en 50

xdut vdd vss inp inn strobe en vbp out khuphase_comp

* logic input stand-in, one small gate
xloadn outb out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xloadp outb out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.options klu

.control
save v(vdd) v(inp) v(inn) v(strobe) v(out) v(xdut.xp) v(xdut.xn)
tran 0.1n 980n
let vhalf = v(vdd)[0]/2
let period = 83.333e-9
let first = 300e-9
set volts = _v
set nanoseconds = _ns

* strobes 2 and 3 at the low common mode, 6 and 7 at the high one
foreach k 2 3 6 7
  set cmname = cm085_
  if $k < 4
    set cmname = cm045_
  end
  set sign = neg
  let want = 0
  if $k eq 2 | $k eq 6
    set sign = pos
    let want = 1
  end
  let tfrom = first + $k*period - 5e-9
  let tread = first + $k*period + period/2 - 1e-9
  let tedge = -1
  let tout = -1
  let vread = -10
  let vinp = -1
  let vinn = -1
  meas tran tedge when v(strobe)=$&vhalf rise=1 td=$&tfrom
  meas tran tout when v(out)=$&vhalf cross=1 td=$&tfrom
  meas tran vread find v(out) at=$&tread
  if tedge > 0
    meas tran vinp find v(inp) at=$&tedge
    meas tran vinn find v(inn) at=$&tedge
  end
  if vread > -1 & vinp > 0 & vinn > 0
    let right = (vread gt vhalf) eq want
    let cm = (vinp + vinn)/2
    echo "right_$cmname$sign = $&right"
    echo "input_$cmname$sign$volts = $&cm"
  end
  if tedge > 0 & tout > tedge & tout < tread
    let delay = 1e9*(tout - tedge)
    echo "delay_$cmname$sign$nanoseconds = $&delay"
  end
end
.endc

.end
