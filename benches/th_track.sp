* th_track: track-and-hold tracking and held level at the sampling instant

.param vid=0.9
.param freq=281.25k
.param tstart=20n
.param tcycle={1u/12}
.param tsample={tstart+1u+4*tcycle+0.5n}
.param amp={vid/4}
.param phase={-90-360*freq*tsample}

vsup vdd 0 {vdd}
vgnd vss 0 0

* mixer outputs through 10 kohm a pin
vsrcp srcp 0 sin(1.2 {amp} {freq} 0 0 {phase})
vsrcn srcn 0 sin(1.2 {-amp} {freq} 0 0 {phase})
rsrcp srcp inp 10k
rsrcn srcn inn 10k

* control lines, 50 ohm and 1 ns edges
vtrack trackdrv 0 pulse(0 {vdd} {tstart} 1n 1n {4*tcycle-1n} 1u)
venable endrv 0 pulse(0 {vdd} {tstart} 1n 1n {8*tcycle-1n} 1u)
rtrack trackdrv track 50
renable endrv en 50

* bias from its own cell
ibias vdd ibias 1u
vpd pd 0 0
xbias vdd vss ibias pd vbn vbp vcm khuphase_bias

xdut vdd vss inp inn track en vbn outp outn khuphase_th

* dac and comparator stand-in, 0.75 pf a side
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1

.options klu

.control
save v(vdd) v(srcp) v(srcn) v(track) v(en) v(outp) v(outn) v(xdut.hp) v(xdut.hn) v(xdut.sap)
tran 0.2n 1690n
let vhalf = v(vdd)[0]/2
meas tran tsample when v(track)=$&vhalf fall=2
meas tran twindow when v(en)=$&vhalf rise=2
let tdac = tsample + 1u/24
let thold = tsample + 20n
let tend = twindow + 8u/12 - 5n
let tfrom = twindow + 40n

meas tran vinp find v(srcp) at=$&tsample
meas tran vinn find v(srcn) at=$&tsample
meas tran vhp find v(xdut.hp) at=$&thold
meas tran vhn find v(xdut.hn) at=$&thold
meas tran voutp find v(outp) at=$&tdac
meas tran voutn find v(outn) at=$&tdac
meas tran minp min v(outp) from=$&tfrom to=$&tend
meas tran minn min v(outn) from=$&tfrom to=$&tend
meas tran maxp max v(outp) from=$&tfrom to=$&tend
meas tran maxn max v(outn) from=$&tfrom to=$&tend
* lowest drain of the gated sink, read by name so that the extracted cell gives it too
meas tran sink_drain_min_v min v(xdut.sap) from=$&tfrom to=$&tend

let vin_mv = 1000*(vinp - vinn)
let track_err_mv = 1000*(vhp - vhn) - vin_mv
let held_mv = 1000*(voutp - voutn)
let gain = held_mv/vin_mv
let out_min_v = min(minp, minn)
let out_max_v = max(maxp, maxn)
print vin_mv
print track_err_mv
print held_mv
print gain
print out_min_v
print out_max_v
print sink_drain_min_v
.endc

.end
