khuphase power: supply and bias power over eight conversions, 600 mVpp

.include $ROOT/benches/khuphase_fixture.inc

.param vid=0.6 fin=281.25k ts0=2458.33n phi0=39.375
.include $ROOT/benches/rotating.inc

.options klu

.control
save v(valid) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd) vdd#branch v(ibias)
tran 2n 10.2u

* eight whole conversions, R0 of the first to R0 of the ninth
let supply_power = -v(vdd) * vdd#branch
let pin_power = v(ibias) * 1u
meas tran supply_avg avg supply_power from=2.125u to=10.125u
meas tran pin_avg avg pin_power from=2.125u to=10.125u
let power_uw = (supply_avg + pin_avg) * 1e6
let bias_pin_uw = pin_avg * 1e6
echo "power_uw = $&power_uw"
echo "bias_pin_uw = $&bias_pin_uw"
linearize v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata record.txt v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
