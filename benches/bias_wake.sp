* bias_wake: bias lines at the end of the 24-cycle wait after power-down falls, converter loads off

.param tpd=200n

vsup vdd 0 {vdd}
vgnd vss 0 0

* power-down released with the supply up, 50 ohm and a 1 ns edge
vpd pdsrc 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
rpd pdsrc pd 50

ibias vdd ibias 1u
xdut vdd vss ibias pd vbn vbp vcm khuphase_bias

* both track-and-holds on vbn, tracking and sinks off, inputs at the mixers' common mode
vmix mix 0 1.2
rip mix ip 10k
rin mix in 10k
rqp mix qp 10k
rqn mix qn 10k
vctrl ctrl 0 0
rtrack ctrl track 50
renable ctrl en 50
xthi vdd vss ip in track en vbn ihp ihn khuphase_th
xthq vdd vss qp qn track en vbn qhp qhn khuphase_th

* each of the four comparators stands in as its tail, its only device on vbp, with the channel held
* at vdd for the most gate charge
xtaili1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailq1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtaili2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailq2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* on vcm, the top-plate reset switches of both dacs with their gates low, each top plate standing in
* as one cap_mim_m3_1 of the 20 units' area
rreset ctrl rst 50
xrip tip rst vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrin tin rst vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrqp tqp rst vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrqn tqn rst vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcip tip vss sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75 MF=1 m=1
xcin tin vss sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75 MF=1 m=1
xcqp tqp vss sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75 MF=1 m=1
xcqn tqn vss sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75 MF=1 m=1

.options klu

.control
save v(pd) v(vbn) v(vbp) v(vcm)

* the wait ends 24 cycles after the middle of the power-down edge
let tend = 200.5n + 24*83.333n
let tfinal = tend + 10u
tran 2n 12.25u

let vbn_end_v = 1e9
let vbp_end_v = 1e9
let vcm_end_v = 1e9
let vbn_final_v = -1
let vbp_final_v = -1
let vcm_final_v = -1
meas tran vbn_end_v find v(vbn) at=$&tend
meas tran vbp_end_v find v(vbp) at=$&tend
meas tran vcm_end_v find v(vcm) at=$&tend
meas tran vbn_final_v find v(vbn) at=$&tfinal
meas tran vbp_final_v find v(vbp) at=$&tfinal
meas tran vcm_final_v find v(vcm) at=$&tfinal

let ends = vector(3)
let finals = vector(3)
let ends[0] = vbn_end_v
let ends[1] = vbp_end_v
let ends[2] = vcm_end_v
let finals[0] = vbn_final_v
let finals[1] = vbp_final_v
let finals[2] = vcm_final_v
if vecmax(abs(ends)) < 10 and vecmin(finals) > 0
  let errors = 100*abs(ends - finals)/finals
  let vbn_err_pct = errors[0]
  let vbp_err_pct = errors[1]
  let vcm_err_pct = errors[2]
  let bias_err_pct = vecmax(errors)
  print vbn_final_v
  print vbp_final_v
  print vcm_final_v
  print vbn_err_pct
  print vbp_err_pct
  print vcm_err_pct
  print bias_err_pct
else
  echo "error: measure failed"
end
.endc

.end
