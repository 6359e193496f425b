# Top-plate attenuation below target with a 4 um unit

## Cause

With 4 um square cap_mim_m3_1 units (34.4 fF), the dac_ratio testbench measured alpha = 0.849 at tt. The top plate of each side carries the 102 fF comparator stand-in, 5 fF of its wiring, 15 fF of estimated top-plate routing and the reset switch. The 30 fF unit of the plan does not include the routing load, so it falls short of the 0.85 target.

## Fix

The unit was enlarged to 4.3 um square (39.6 fF, 0.79 pF a side). Alpha is 0.866 at tt, 0.870 at ss_cold and 0.861 at ff_hot. The larger array draws about 15 % more charge from the followers at each bottom-plate change.
