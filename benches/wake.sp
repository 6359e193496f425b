khuphase wake: supply ramp and power-down release, first two conversions

.include $ROOT/benches/khuphase_fixture.inc

* the supply ramps over 500 ns; power-down falls at 700 ns, so R0 is at 2625 ns
.param tramp=500n tpd=700n
.param vid=0.6 fin=281.25k ts0=2958.33n phi0=61.875
.include $ROOT/benches/rotating.inc

.options klu reltol=2e-3

.control
save v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 10n 4.45u
linearize v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata record.txt v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
