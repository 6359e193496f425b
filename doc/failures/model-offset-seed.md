# Mismatch seed of the model's comparator samples

## Failure

The first model bench wrote each comparator sample deck with the corner's header included first, then `.param MC_MM_SWITCH=1` and `.option seed=N`. The ten samples at tt all read an offset of 1.68765 mV, so the offset sigma handed to the model was zero (`signoff sim signoff/khuphase.toml model --corner tt`, 2026-12-23). The mismatch switch took effect, since the nominal deck read 0.021 mV.

The header carries `.option seed=1`, and ngspice keeps the first seed option it reads, so every sample drew the same mismatch.

## Fix

`benches/model_blocks.tcl` puts `.option seed=N` ahead of the header include and `.param MC_MM_SWITCH=1` after it. A hand run of the same deck then read 2.521 mV with seed 3 and -3.312 mV with seed 4, and the model bench's ten samples at tt gave a sigma of 3.07 mV.
