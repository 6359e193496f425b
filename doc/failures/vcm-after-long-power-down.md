# Top plates and VCM after a long power-down

## Failure

Every whole-converter deck ramped the supply from zero and released PD 150 to 700 ns later. The ramp couples the DAC top plates up with their bottom plates, so no run started from the state that a long power-down leaves. With the supply steady and PD high at the operating point, the first conversions after PD falls were wrong with VALID high: decode_sleep (bin centres 0 to 7 at 600 mVpp) read 4, 5 and 4 codes right of eight at tt, ss_cold and ff_hot (7 7 7 7 4 5 6 7 at ff_hot), and wake_sleep read 7 15 19 2 for 5 14 23 0 at tt. At ff_hot every code from the fifth conversion on was right.

## Cause

In power-down the only paths from a top plate are the NMOS reset switch to VCM, which PD grounds, and that switch's junction, so the plates settle at 0 V. The followers are off, so the held nodes and the bottom plates sit high (1.285 V at tt). At R0 of the first conversion the reset joins the four plates to VCM while the follower sinks turn on and pull the bottom plates down by about 0.5 V. VCM was one LVT diode fed by 0.5 uA from MP4, so it sank well and sourced only those 0.5 uA. It fell to -0.26 V during the first reset at tt and climbed back by about 0.1 V a conversion, and until then the DAC comparators decided far below their common-mode range.

## Fix

VCM is now driven both ways. MP4's 0.5 uA runs through a replica of the old VCM diode (MN6, now on VCMR) and an nfet_01v8 diode above it (MNA), whose gate VG drives three copies of MNA as a source follower (MNF) onto VCM, with three copies of MN6 (MN11) as its sink. VCM sits at the replica's level, and the follower sources far more than its 1.5 uA as soon as VCM falls. MNA and MNF are regular-threshold devices, so MNF leaks little with PD high, when a clamp (MN12) grounds VG.

A follower of one copy (0.5 uA) was tried first. It mended decode_sleep and wake_sleep at tt, ss_cold and ff_hot, but at the crossing of ff, 85 C and 1.62 V with high passives decode_sleep read 2 2 2 3 4 5 6 7. There VCM sits at 0.31 V between resets, and when the first reset opened it stood at 0.232 V, 53 mV below its level at the later resets, so DAC_Q's top plates stood at 0.24 V of common mode at F6. The comparator's latch regenerates slowly at such a low common mode at that corner, and with 73 mV at its input it did not resolve within the strobe, so the SR latch kept its F5 decision. In the second conversion, 22 mV at 0.29 V failed alike, where 22 mV at 0.30 V resolved in the same deck started from a supply ramp. With three copies VCM stands at 0.266 V when the first reset opens, 25 mV below its level at the later resets, the first conversion's F6 common mode is 0.272 V and the second's 0.303 V, and every code is right. The cost is 1.5 uA while converting (power 56.92 uW at tt against 53.98 before the repair).
