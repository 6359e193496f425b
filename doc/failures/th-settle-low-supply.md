# Follower settling at fast corners with the low supply

## Failure

At the crossing corners of `make crossings`, th_settle with the first sizing (6 uA from R4 to R8) read 0.454 mV at ff, 85 C, 1.62 V with low passives, 1.471 mV at ff, 85 C, 1.98 V with high passives and 1.927 mV at ff, 85 C, 1.62 V with high passives, against 0.4 mV 35 ns after the R6 step. The sign-off corners pair ff with 1.98 V and low capacitance, so none of them showed it.

## Fix

The boost sinks are six units of VBN, so 8 uA flows from R4 to R8, together with the 2 uA tracking sinks that the sampling-edge fault needed. th_settle now reads at most 0.189 mV at every crossing corner. The project's row th_settle_900mvpp_lowv runs the same bench at 1.62 V at every sign-off corner.
