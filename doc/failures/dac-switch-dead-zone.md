# Standard-threshold bottom-plate switches have a dead zone at ss_cold

## Cause

A DC sweep of a transmission gate of nfet_01v8 (W = 1 um) and pfet_01v8 (W = 2 um) at ss_cold (1.62 V, -40 C) gave an on-resistance of 42 kOhm at 0.7 V and 2.8 MOhm at 0.9 V. Neither device has overdrive in the middle of the 0.25 to 1.0 V bottom-plate range, because the pfet threshold with body effect is close to 1 V at that corner.

## Fix

The bottom-plate switches use nfet_01v8_lvt (L = 0.15 um) and pfet_01v8_lvt (L = 0.35 um). The same widths give at most 15 kOhm over the range at ss_cold. Leakage of the LVT switches does not matter here, because every bottom plate is driven except during the break-before-make gap.
