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

.include $ROOT/benches/held_path.inc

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
