* th_settle: held follower output sinking a dac switching charge

.param vid=0.9
.param tstart=20n
.param tcycle={1u/12}
.param tstep={tstart+6*tcycle}
.param vkick=0.33

vsup vdd 0 {vdd}
vgnd vss 0 0

* held sample, low side on outp
vsrcp srcp 0 {1.2-vid/4}
vsrcn srcn 0 {1.2+vid/4}
rsrcp srcp inp 10k
rsrcn srcn inn 10k

vtrack trackdrv 0 pulse(0 {vdd} {tstart} 1n 1n {4*tcycle-1n} 1u)
venable endrv 0 pulse(0 {vdd} {tstart} 1n 1n {8*tcycle-1n} 1u)
rtrack trackdrv track 50
renable endrv en 50

ibias vdd ibias 1u
vpd pd 0 0
xbias vdd vss ibias pd vbn vbp vcm khuphase_bias

xdut vdd vss inp inn track en vbn outp outn khuphase_th

xloadp outp vss sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1

* about 100 fc pushed into outp, as a dac group switching at r6
vkick kickdrv 0 pulse(0 {vkick} {tstep} 1n 1n 1u 2u)
rkick kickdrv kick 50
xkick outp kick sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1

.options klu

.control
save v(vdd) v(outp) v(kick) v(en)
tran 0.1n 700n
let vhalf = v(vdd)[0]/2
meas tran tkick when v(kick)=0.165 rise=1
meas tran tfall when v(en)=$&vhalf fall=1
let tpre = tkick - 2n
let tcheck = tkick + 35n
let tfinal = tfall - 3n
meas tran vpre find v(outp) at=$&tpre
meas tran vfinal find v(outp) at=$&tfinal
meas tran vcheck find v(outp) at=$&tcheck
meas tran vpeak max v(outp) from=$&tkick to=$&tcheck
let error = abs(v(outp) - vfinal)
meas tran tsettled when error=0.4m fall=last from=$&tkick to=$&tfinal

let out_low_v = vpre
let kick_mv = 1000*(vpeak - vpre)
let settle_err_mv = 1000*abs(vcheck - vfinal)
let settle_ns = 1e9*(tsettled - tkick)
print out_low_v
print kick_mv
print settle_err_mv
print settle_ns
.endc

.end
