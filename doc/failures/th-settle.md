# Track-and-hold settling after a DAC step

## Failure

With the first sizing (follower nfet_01v8_lvt W=20 L=1, sink 2 uA while tracking and 5 uA from R4 to R8), th_settle at ss_cold and 900 mVpp printed settle_err_mv = 2.58 and settle_ns = 49.3, against 0.4 mV within 35 ns. The step pushes about 100 fC into the low output, the follower cuts off and the sink alone discharges 1.05 pF, so the slew lasts about 20 ns and the tail that follows settles with C/(gm+gmb). At W/L = 20 the follower sits in moderate inversion at 5 uA and the tail was too slow.

## Fix

The follower was made W=40 L=0.5 (same 20 um2 of gate, W/L = 80), which brings it near weak inversion, where its source conductance approaches I/UT. The sink was split as 1 uA while tracking and 6 uA from R4 to R8, which keeps the average at 2.33 uA a follower. One microampere is enough to follow the hold node during tracking, and the output settles to the held value before F4 at 6 uA. The hold capacitor was raised from 0.52 pF to 0.81 pF, which also cut the coupling of the output step through the follower's gate capacitance. After the fix th_settle at ss_cold, 900 mVpp (recorded run R6), printed settle_err_mv = 0.348 and settle_ns = 34.3.
