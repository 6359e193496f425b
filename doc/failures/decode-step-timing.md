# Decode bench read each phase one conversion off

## Failure

The first decode deck stepped the phase index on a grid that did not follow the conversion frame of the control, so a step fell inside a track window and the record held each expected code one conversion late. codes_right counts the n-th VALID against the n-th expected code, so it gave fewer than eight.

## Fix

The index now steps 150 ns before each R0 (2975 ns, then every microsecond), so each sample is static through its track window, and it is held at the last code to the end of the run. In the CI run of 2026-12-22 every decode bench gave codes_right = 8 at every corner.
