khuphase pd_current: supply current with power-down held high

.include $ROOT/benches/khuphase_fixture.inc

* power-down never falls; the inputs sit at a mid-scale phase
.param tpd=1 vid=0.6 fin=281.25k ts0=2458.33n phi0=39.375
.include $ROOT/benches/rotating.inc

.options klu

.control
save v(vdd) vdd#branch v(ibias) v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 10n 4u

* leakage once the supply ramp and the clock's first edges have passed
let supply_power = -v(vdd) * vdd#branch
meas tran idd avg vdd#branch from=2u to=4u
meas tran supply_avg avg supply_power from=2u to=4u
meas tran ibias_pin_v avg v(ibias) from=2u to=4u
meas tran outputs_max max v(valid) from=1u to=4u
let idd_pd_na = -idd * 1e9
let pd_power_nw = (supply_avg + ibias_pin_v * 1u) * 1e9
echo "idd_pd_na = $&idd_pd_na"
echo "pd_power_nw = $&pd_power_nw"
echo "ibias_pin_v = $&ibias_pin_v"
echo "valid_max_v = $&outputs_max"
.endc
.end
