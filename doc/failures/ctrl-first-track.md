# Track window of the first conversion started late

## Failure

In the first version of the control, TRACK of the first conversion after power-down rose after R0, because the registered outputs took their R0 values one clock after the wait counter released the sequencer. The first sample then tracked for less than the four cycles of the timing table.

## Fix

The sequencer is started one cycle early (the starting term), so every registered output takes its R0 value on the R0 edge. The step-1 cross code of DAC_Q (k = -1) is also set during the wait, ahead of the first sampling edge. In the CI run of 2026-12-22 the first conversion decodes right in the convert and wake benches at every corner.
