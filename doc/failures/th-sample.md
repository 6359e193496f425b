# Follower output at the DAC's sampling edge

## Failure

th_sample holds 900 mVpp at 0 degrees, one conversion after a sample at -90 degrees. With the first circuit (1 uA tracking sink from R0 to R8, 5 uA more from R4 to R8) it printed sample_err_900_mv = 2.99 mV at tt, 4.05 mV at ss_cold and 1.81 mV at ff_hot, against 0.4 mV. At 600 mVpp it printed 0.24, 0.39 and 0.12 mV.

At R0 the DAC_I bottom plates, which sat on QHN through the idle, join IHN and lift it to about 0.80 V at ss_cold. One microampere moves the 1.3 pF on the output by 0.95 mV/ns, so IHN was still 80 mV above its level at R4. The rest of the fall, at 6 uA after R4, couples through the follower's gate-source capacitance into the floating hold node (about 5 %), and the held gate ends 4.7 mV low. Only the falling side of the pair carries the error, so the DAC takes it whole. With the same phase in both conversions the fall after R0 is 0.29 V and the first circuit read 0.36 mV at ss_cold, which is why the bench steps the input between the two samples.

## Fix

The tracking sinks (MAP, MAN) are two units of VBN (W = 4 um, 2 uA), so the 0.36 V fall after R0 ends about 240 ns into the track. The boost sinks are six units (W = 12 um), so 8 uA flows from R4 to R8 instead of 6 uA. The higher hold current also brings th_settle_900mvpp at the crossing corners with high capacitance at 85 C within its limit (1.93 mV before the change at ff, 1.62 V, res and cap high). Three units of tracking current with the boost sinks unchanged met every row as well, at 3.4 uW more.

After the change th_sample printed 0.028, 0.011 and 0.045 mV at tt, ss_cold and ff_hot. th_settle printed 0.096, 0.044 and 0.177 mV, and th_low_900mvpp is 0.369 V at ss_cold. The average follower current rose from 2.33 uA to 3.33 uA, and the power bench at tt read 42.62 uW against 33.79 uW for the first circuit, both with the schematic DAC.
