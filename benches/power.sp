khuphase power: supply and bias power over eight conversions, 600 mVpp, split by block

* run by benches/power.tcl, which meters each block's supply in a copy of the core
.include $ROOT/benches/khuphase_fixture.inc

.param vid=0.6 fin=281.25k ts0=2458.33n phi0=39.375
.include $ROOT/benches/rotating.inc

.options klu

.control
save v(valid) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd) vdd#branch v(ibias)
save v.xdut.xcore.vmeter_bias#branch v.xdut.xcore.vmeter_th#branch
save v.xdut.xcore.vmeter_comp#branch v.xdut.xcore.vmeter_dac#branch
tran 10n 10.2u

* eight whole conversions, R0 of the first to R0 of the ninth
let supply_power = -v(vdd) * vdd#branch
let pin_power = v(ibias) * 1u
meas tran supply_avg avg supply_power from=2.125u to=10.125u
meas tran pin_avg avg pin_power from=2.125u to=10.125u
let power_uw = (supply_avg + pin_avg) * 1e6
let bias_pin_uw = pin_avg * 1e6
echo "power_uw = $&power_uw"
echo "bias_pin_uw = $&bias_pin_uw"

* each block's share from its supply meter; the bias cell's includes the bias pin
let bias_power = v(vdd) * v.xdut.xcore.vmeter_bias#branch
let th_power = v(vdd) * v.xdut.xcore.vmeter_th#branch
let comp_power = v(vdd) * v.xdut.xcore.vmeter_comp#branch
let dac_power = v(vdd) * v.xdut.xcore.vmeter_dac#branch
meas tran bias_avg avg bias_power from=2.125u to=10.125u
meas tran th_avg avg th_power from=2.125u to=10.125u
meas tran comp_avg avg comp_power from=2.125u to=10.125u
meas tran dac_avg avg dac_power from=2.125u to=10.125u
let power_bias_uw = bias_avg * 1e6 + bias_pin_uw
let power_th_uw = th_avg * 1e6
let power_comp_uw = comp_avg * 1e6
let power_dac_uw = dac_avg * 1e6
echo "power_bias_uw = $&power_bias_uw"
echo "power_th_uw = $&power_th_uw"
echo "power_comp_uw = $&power_comp_uw"
echo "power_dac_uw = $&power_dac_uw"
linearize v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata record.txt v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
