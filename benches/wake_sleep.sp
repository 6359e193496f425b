khuphase wake_sleep: power-down release from a steady supply, first eight conversions

.include $ROOT/benches/khuphase_fixture.inc

* supply steady and PD high at the operating point, the state that a long power-down leaves;
* power-down falls at 700 ns, so R0 is at 2625 ns
.param vstart={vdd} tpd=700n
.param vid=0.6 fin=281.25k ts0=2958.33n phi0=61.875
.include $ROOT/benches/rotating.inc

.options klu reltol=2e-3

.control
save v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 10n 10.45u
linearize v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata record.txt v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
