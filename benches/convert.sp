khuphase convert: phasor rotating nine bins a conversion, 600 mVpp

.include $ROOT/benches/khuphase_fixture.inc

* the first sampling edge (R4) is at ts0, where the phase is the centre of bin 3
.param vid=0.6 fin=281.25k ts0=2458.33n phi0=39.375
.include $ROOT/benches/rotating.inc

.options klu reltol=2e-3

.control
save v(valid) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.xcore.ihp) v(xdut.xcore.ihn) v(xdut.xcore.qhp) v(xdut.xcore.qhn)
tran 10n 9.95u

* held differential pair of the first conversion, 240 ns into its hold: the
* followers' and switches' mismatch moves it, beside the count of codes right
let held_i_diff = v(xdut.xcore.ihp) - v(xdut.xcore.ihn)
let held_q_diff = v(xdut.xcore.qhp) - v(xdut.xcore.qhn)
meas tran held_i find held_i_diff at=2.7u
meas tran held_q find held_q_diff at=2.7u
let held_i_mv = held_i * 1000
let held_q_mv = held_q * 1000
echo "held_i_mv = $&held_i_mv"
echo "held_q_mv = $&held_q_mv"
linearize v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata record.txt v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
