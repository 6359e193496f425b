# Wrong-group DAC fault refused by the build

## Failure

Once `make layout` extracted every drawn cell through signoff's LVS match to add the fingers' stress (commit 003470c), the planted fault dac_unit_wrong_group, a B unit wired to group E in the layout script, no longer reached signoff's own LVS check. The extraction reported "the layout does not match the schematic", wrote no netlist, and the fault's build (`make layout`) failed, which signoff counts as no catch (CI run on a clean clone of 189f2fd, khuphase_dac ended SIGNOFF FAIL on its faults).

## Fix

The fault is given as an own test: its command is `make layout`, which must fail and print the mismatch. The build stays strict, because a netlist without the drawn stress must never reach a bench.
