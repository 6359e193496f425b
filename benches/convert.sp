khuphase convert: phasor rotating nine bins a conversion, 600 mVpp

.include $ROOT/benches/khuphase_fixture.inc

* the first sampling edge (R4) is at ts0, where the phase is the centre of bin 3
.param vid=0.6 fin=281.25k ts0=2458.33n phi0=39.375
.include $ROOT/benches/rotating.inc

.control
save v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 2n 9.95u
linearize v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata record.txt v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
