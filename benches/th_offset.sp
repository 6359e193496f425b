* th_offset: held-pair offset of one track-and-hold, 600 mVpp sampled at plus and minus its difference

.param vid=0.6
.param polarity=1
.param tstart=20n
.param tcycle={1u/12}

vsup vdd 0 {vdd}
vgnd vss 0 0

* mixer outputs through 10 kohm a pin, 300 mV of difference either way about 1.2 V
vsrcp srcp 0 {1.2+polarity*vid/4}
vsrcn srcn 0 {1.2-polarity*vid/4}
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

* the switch pedestal is near 20 mV, and the default tolerance moves it by up to 0.3 mV between runs
.option reltol=1e-4
.options klu

.control
save v(srcp) v(srcn) v(track) v(outp) v(outn)
set bad = 0

* one run for each sign of the input, read in the second conversion as th_track reads held_mv
foreach sign 1 -1
  alterparam polarity = $sign
  reset
  tran 0.2n 1.45u

  let vhalf = vecmax(v(track))/2
  let tsample = -1
  meas tran tsample when v(track)=$&vhalf fall=2
  let tdac = tsample + 1u/24
  let vinp = 1e9
  let vinn = 1e9
  let voutp = 1e9
  let voutn = 1e9
  meas tran vinp find v(srcp) at=$&tsample
  meas tran vinn find v(srcn) at=$&tsample
  meas tran voutp find v(outp) at=$&tdac
  meas tran voutn find v(outn) at=$&tdac
  if tsample < 0 or abs(voutp) > 10 or abs(voutn) > 10 or abs(vinp) > 10 or abs(vinn) > 10
    set bad = 1
  end
  let input_mv = 1000*(vinp - vinn)
  let held_mv = 1000*(voutp - voutn)

  * the figures are read from both runs' plots, since a string copy keeps only six digits
  if $sign > 0
    set plus = $curplot
  else
    set minus = $curplot
  end
end

if $bad = 0
  let held_plus_mv = {$plus}.held_mv
  let held_minus_mv = {$minus}.held_mv
  let held_gain = (held_plus_mv - held_minus_mv)/({$plus}.input_mv - {$minus}.input_mv)
  let pair_offset_signed_mv = (held_plus_mv + held_minus_mv)/2
  let pair_offset_mv = abs(pair_offset_signed_mv)
  print held_plus_mv
  print held_minus_mv
  print held_gain
  print pair_offset_signed_mv
  print pair_offset_mv
else
  echo "error: measure failed"
end
.endc

.end
