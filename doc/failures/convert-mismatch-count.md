# Mismatch samples of the convert bench looked identical

## Failure

The first whole sign-off run ended SIGNOFF FAIL with an error on function_mismatch. All ten mismatch samples of convert at tt printed only codes_right = 8, and the sign-off cannot tell ten equal counts from samples in which mismatch never acted.

## Fix

The convert bench also prints the held differential pair of the first conversion, 240 ns into its hold (held_i_mv and held_q_mv). The follower and switch mismatch moves these by millivolts from sample to sample. In `signoff sim` of convert at tt without mismatch (2026-12-22) they read 211.38 mV and 169.31 mV, against 0.3 V times 0.898 times the cosine and sine of 39.375 degrees. The first version of the measure used v(a,b) in a control-section meas, which ngspice rejects ("no such vector"), so the difference is now taken with let first.
