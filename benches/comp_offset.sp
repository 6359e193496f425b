* comp_offset: comparator input offset from a slow differential ramp

.param cm=0.45 vidstart=-20m rate=10k tramp=4.4u
.param tcycle=83.333n tfirst=300n

vsup vdd 0 {vdd}
vgnd vss 0 0

* bias from its own cell
ibias 0 ibias 1u
vpd pd 0 0
xbias vdd vss ibias pd vbn vbp vcm khuphase_bias

* differential ramp through 10 kOhm a pin
vsrcp srcp 0 pwl(0 {cm+vidstart/2} {tramp} {cm+(vidstart+rate*tramp)/2})
vsrcn srcn 0 pwl(0 {cm-vidstart/2} {tramp} {cm-(vidstart+rate*tramp)/2})
rsrcp srcp inp 10k
rsrcn srcn inn 10k

* top-plate stand-in, 0.6 pF a side, and the wire to it
xplatep inp vss sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1
xplaten inn vss sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1
cwirep inp vss 10f
cwiren inn vss 10f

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
save v(vdd) v(inp) v(inn) v(strobe) v(out)
tran 0.2n 4.3u
let vhalf = v(vdd)[0]/2
let period = 83.333e-9
let tfirstread = 300e-9 + period/2 - 1e-9
let tlast = 4.3e-6 - 1e-9

* out must start low and end high
let vfirst = -10
let vlast = -10
meas tran vfirst find v(out) at=$&tfirstread
meas tran vlast find v(out) at=$&tlast

* the strobe whose decision first flips out, and the one before it
let tflip = -1
let tstrobe = -1
meas tran tflip when v(out)=$&vhalf rise=1 td=$&tfirstread
if tflip > 0
  let tsearch = tflip - period/2 - 2e-9
  meas tran tstrobe when v(strobe)=$&vhalf rise=1 td=$&tsearch
end
if vfirst > -1 & vfirst < vhalf & vlast > vhalf & tstrobe > 0 & tstrobe < tflip
  let tbefore = tstrobe - period
  meas tran pafter find v(inp) at=$&tstrobe
  meas tran nafter find v(inn) at=$&tstrobe
  meas tran pbefore find v(inp) at=$&tbefore
  meas tran nbefore find v(inn) at=$&tbefore
  let offset_mv = 500*((pafter - nafter) + (pbefore - nbefore))
  let ramp_mv_per_us = 1e-3*((pafter - nafter) - (pbefore - nbefore))/period
  let input_cm_v = (pafter + nafter)/2
  print offset_mv
  print input_cm_v
  print ramp_mv_per_us
else
  echo "comp_offset: out never flipped cleanly within the ramp"
end
.endc

.end
