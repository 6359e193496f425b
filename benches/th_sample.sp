* th_sample: held follower outputs at the dac's sampling edge, track from the idle level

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

.include $ROOT/benches/held_path.inc

.control
save v(track) v(ihp) v(ihn) v(qhp) v(qhn)
let tcycle = 1u/12
let thold = 600n
set bad = 0
set why = ""

* settled: the same output at r5 in a run whose sinks stay on and whose track starts at the previous r8 (idle=0), so only the idle changes and the bias recovery after r4 drops out
foreach amplitude 300 600 900
  let vidnow = $amplitude/1000
  alterparam vid = $&vidnow
  alterparam idle = 1
  alterparam textra = $&thold
  reset
  tran 0.5n 2.1u

  let vhalf = vecmax(v(track))/2
  let tr4 = -1
  meas tran tr4 when v(track)=$&vhalf fall=last
  let tr5 = tr4 + tcycle
  let tf4 = tr4 + tcycle/2
  let tlong = tr5 + thold - 2n
  let r5ihp = 1e9
  let r5ihn = 1e9
  let r5qhp = 1e9
  let r5qhn = 1e9
  let longihp = 1e9
  let longihn = 1e9
  let longqhp = 1e9
  let longqhn = 1e9
  meas tran r5ihp find v(ihp) at=$&tr5
  meas tran r5ihn find v(ihn) at=$&tr5
  meas tran r5qhp find v(qhp) at=$&tr5
  meas tran r5qhn find v(qhn) at=$&tr5
  let f4ihp = 1e9
  let f4ihn = 1e9
  let f4qhp = 1e9
  let f4qhn = 1e9
  meas tran f4ihp find v(ihp) at=$&tf4
  meas tran f4ihn find v(ihn) at=$&tf4
  meas tran f4qhp find v(qhp) at=$&tf4
  meas tran f4qhn find v(qhn) at=$&tf4
  meas tran longihp find v(ihp) at=$&tlong
  meas tran longihn find v(ihn) at=$&tlong
  meas tran longqhp find v(qhp) at=$&tlong
  meas tran longqhn find v(qhn) at=$&tlong
  if tr4 < 0
    set bad = 1
    set why = "$why r4_idle_$amplitude"
  end
  set idle_ihp = "$&r5ihp"
  set idle_ihn = "$&r5ihn"
  set idle_qhp = "$&r5qhp"
  set idle_qhn = "$&r5qhn"
  set idlef4_ihp = "$&f4ihp"
  set idlef4_ihn = "$&f4ihn"
  set idlef4_qhp = "$&f4qhp"
  set idlef4_qhn = "$&f4qhn"
  set hold_ihp = "$&longihp"
  set hold_ihn = "$&longihn"
  set hold_qhp = "$&longqhp"
  set hold_qhn = "$&longqhn"

  alterparam idle = 0
  reset
  tran 0.5n 1.5u

  let vhalf = vecmax(v(track))/2
  let tr4 = -1
  meas tran tr4 when v(track)=$&vhalf fall=last
  let tr5 = tr4 + tcycle
  let tf4 = tr4 + tcycle/2
  let r5ihp = 1e9
  let r5ihn = 1e9
  let r5qhp = 1e9
  let r5qhn = 1e9
  let f4ihp = 1e9
  let f4ihn = 1e9
  let f4qhp = 1e9
  let f4qhn = 1e9
  meas tran r5ihp find v(ihp) at=$&tr5
  meas tran r5ihn find v(ihn) at=$&tr5
  meas tran r5qhp find v(qhp) at=$&tr5
  meas tran r5qhn find v(qhn) at=$&tr5
  meas tran f4ihp find v(ihp) at=$&tf4
  meas tran f4ihn find v(ihn) at=$&tf4
  meas tran f4qhp find v(qhp) at=$&tf4
  meas tran f4qhn find v(qhn) at=$&tf4
  if tr4 < 0
    set bad = 1
    set why = "$why r4_settled_$amplitude"
  end

  let idle5 = vector(4)
  let idle5[0] = $idle_ihp
  let idle5[1] = $idle_ihn
  let idle5[2] = $idle_qhp
  let idle5[3] = $idle_qhn
  let hold = vector(4)
  let hold[0] = $hold_ihp
  let hold[1] = $hold_ihn
  let hold[2] = $hold_qhp
  let hold[3] = $hold_qhn
  let settled = vector(4)
  let settled[0] = r5ihp
  let settled[1] = r5ihn
  let settled[2] = r5qhp
  let settled[3] = r5qhn
  let idle4 = vector(4)
  let idle4[0] = $idlef4_ihp
  let idle4[1] = $idlef4_ihn
  let idle4[2] = $idlef4_qhp
  let idle4[3] = $idlef4_qhn
  let settled4 = vector(4)
  let settled4[0] = f4ihp
  let settled4[1] = f4ihn
  let settled4[2] = f4qhp
  let settled4[3] = f4qhn
  if vecmax(abs(idle5)) > 10 or vecmax(abs(hold)) > 10 or vecmax(abs(settled)) > 10
    set bad = 1
    set why = "$why level_$amplitude"
  end
  if vecmax(abs(idle4)) > 10 or vecmax(abs(settled4)) > 10
    set bad = 1
    set why = "$why f4_$amplitude"
  end
  let err = 1000*vecmax(abs(idle5 - settled))
  let errf4 = 1000*vecmax(abs(idle4 - settled4))
  let level = 1000*vecmax(abs(idle5 - hold))
  set sample_err_$amplitude = "$&err"
  set f4_err_$amplitude = "$&errf4"
  set level_err_$amplitude = "$&level"
end

* drift of each pair to the f5 strobes, with the dac's own timing at r5
alterparam vid = 0.6
alterparam idle = 1
alterparam textra = 0
reset
tran 0.5n 1.5u

let vhalf = vecmax(v(track))/2
let tr4 = -1
meas tran tr4 when v(track)=$&vhalf fall=last
let tr5 = tr4 + tcycle - 0.5n
let tf5 = tr4 + 1.5*tcycle
let diffi = v(ihp) - v(ihn)
let diffq = v(qhp) - v(qhn)
let commoni = (v(ihp) + v(ihn))/2
let commonq = (v(qhp) + v(qhn))/2
let di4 = 1e9
let di5 = 1e9
let dq4 = 1e9
let dq5 = 1e9
let ci4 = 1e9
let ci5 = 1e9
let cq4 = 1e9
let cq5 = 1e9
meas tran di4 find diffi at=$&tr4
meas tran di5 find diffi at=$&tf5
meas tran dq4 find diffq at=$&tr4
meas tran dq5 find diffq at=$&tf5
let di5r = 1e9
let dq5r = 1e9
meas tran di5r find diffi at=$&tr5
meas tran dq5r find diffq at=$&tr5
meas tran ci4 find commoni at=$&tr4
meas tran ci5 find commoni at=$&tf5
meas tran cq4 find commonq at=$&tr4
meas tran cq5 find commonq at=$&tf5
if tr4 < 0
  set bad = 1
  set why = "$why r4_drift"
end
let drift = vector(10)
let drift[8] = di5r
let drift[9] = dq5r
let drift[0] = di4
let drift[1] = di5
let drift[2] = dq4
let drift[3] = dq5
let drift[4] = ci4
let drift[5] = ci5
let drift[6] = cq4
let drift[7] = cq5
if vecmax(abs(drift)) > 10
  set bad = 1
  set why = "$why drift"
end

if $bad = 0
  let drift_i_mv = 1000*(di5 - di4)
  let drift_q_mv = 1000*(dq5 - dq4)
  let drift_diff_mv = drift_i_mv - drift_q_mv
  let drift_diff_r5_mv = 1000*((di5 - di5r) - (dq5 - dq5r))
  let drift_common_i_mv = 1000*(ci5 - ci4)
  let drift_common_q_mv = 1000*(cq5 - cq4)
  echo "sample_err_300_mv = $sample_err_300"
  echo "sample_err_600_mv = $sample_err_600"
  echo "sample_err_900_mv = $sample_err_900"
  echo "f4_err_300_mv = $f4_err_300"
  echo "f4_err_600_mv = $f4_err_600"
  echo "f4_err_900_mv = $f4_err_900"
  echo "level_err_300_mv = $level_err_300"
  echo "level_err_600_mv = $level_err_600"
  echo "level_err_900_mv = $level_err_900"
  print drift_i_mv
  print drift_q_mv
  print drift_diff_mv
  print drift_diff_r5_mv
  print drift_common_i_mv
  print drift_common_q_mv
else
  echo "error: measure failed:$why"
end
.endc

.end
