* th_lag: offset, gain and track-mode lag of each held channel at the dac's sampling edge, 600 mVpp

* level is the differential input at r4, slope its rate through r4; the run ends in the first
* conversion, with its track begun from the operating point, so the second lies past its end
.param level=0.3 slope=0
.param idle=1
.param textra=0
.param tcycle={1u/12}
.param tfirst=20n
.param tsample={tfirst+4*tcycle}
.param tsecond=10u
.param tr4={tsecond+4*tcycle}
.param tr5={tsecond+5*tcycle}
.param tr8={tsecond+8*tcycle}
.param vrun={vdd*(1-idle)}
.param vrunb={vdd*idle}
.csparam sample_time={tsample}

vsup vdd 0 {vdd}
vgnd vss 0 0

* mixer outputs through 10 kohm a pin; the ramp is clipped at 450 mV either way
bip ipsrc 0 v = 1.2 + max(-0.45, min(0.45, level + slope*(time - tsample)))/2
bin insrc 0 v = 1.2 - max(-0.45, min(0.45, level + slope*(time - tsample)))/2
bqp qpsrc 0 v = 1.2 + max(-0.45, min(0.45, level + slope*(time - tsample)))/2
bqn qnsrc 0 v = 1.2 - max(-0.45, min(0.45, level + slope*(time - tsample)))/2
rip ipsrc ip 10k
rin insrc in 10k
rqp qpsrc qp 10k
rqn qnsrc qn 10k

.include $ROOT/benches/held_path.inc

.control
save v(track) v(ihp) v(ihn) v(qhp) v(qhn)
let tcycle = 1u/12
let tf4 = sample_time + tcycle/2
let tend = tf4 + 5n
set tendvalue = "$&tend"
set bad = 0

* held at +300 mV, at -300 mV, and on a 1 V/us ramp through zero at r4
set levels = ( 0.3 -0.3 0 )
set slopes = ( 0 0 1e6 )
let span = $levels[1] - $levels[2]
let rate = $slopes[3]
foreach run 1 2 3
  alterparam level = $levels[$run]
  alterparam slope = $slopes[$run]
  reset
  tran 0.5n $tendvalue
  let diffi = v(ihp) - v(ihn)
  let diffq = v(qhp) - v(qhn)
  let heldi = 1e9
  let heldq = 1e9
  meas tran heldi find diffi at=$&tf4
  meas tran heldq find diffq at=$&tf4
  if abs(heldi) > 10 or abs(heldq) > 10
    set bad = 1
  end
  set i_$run = "$&heldi"
  set q_$run = "$&heldq"
end

if $bad = 0
  let offset_i = ($i_1 + $i_2)/2
  let offset_q = ($q_1 + $q_2)/2
  let gain_i = ($i_1 - $i_2)/span
  let gain_q = ($q_1 - $q_2)/span
  let lag_i = (offset_i - $i_3)/(gain_i*rate)
  let lag_q = (offset_q - $q_3)/(gain_q*rate)
  let held_offset_i_mv = 1000*offset_i
  let held_offset_q_mv = 1000*offset_q
  let held_gain_i = gain_i
  let held_gain_q = gain_q
  let lag_i_ns = 1e9*lag_i
  let lag_q_ns = 1e9*lag_q
  echo "held_offset_i_mv = $&held_offset_i_mv"
  echo "held_offset_q_mv = $&held_offset_q_mv"
  echo "held_gain_i = $&held_gain_i"
  echo "held_gain_q = $&held_gain_q"
  echo "lag_i_ns = $&lag_i_ns"
  echo "lag_q_ns = $&lag_q_ns"
else
  echo "error: held levels not measured"
end
.endc

.end
