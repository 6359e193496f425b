# Top plates and VCM after a long power-down

## Failure

Every whole-converter deck ramped the supply from zero and released PD 150 to 700 ns later. The ramp couples the DAC top plates up with their bottom plates, so no run started from the state that a long power-down leaves. With the supply steady and PD high at the operating point, the first conversions after PD falls were wrong with VALID high: decode_sleep (bin centres 0 to 7 at 600 mVpp) read 4, 5 and 4 codes right of eight at tt, ss_cold and ff_hot (7 7 7 7 4 5 6 7 at ff_hot), and wake_sleep read 7 15 19 2 for 5 14 23 0 at tt. From the sixth conversion on every code was right.

## Cause

In power-down the only paths from a top plate are the NMOS reset switch to VCM, which PD grounds, and that switch's junction, so the plates settle at 0 V. The followers are off, so the held nodes and the bottom plates sit high (1.285 V at tt). At R0 of the first conversion the reset joins the four plates to VCM while the follower sinks turn on and pull the bottom plates down by about 0.5 V. VCM was one LVT diode fed by 0.5 uA from MP4, so it sank well and sourced only those 0.5 uA. It fell to -0.26 V during the first reset at tt and climbed back by about 0.1 V a conversion, and until then the DAC comparators decided far below their common-mode range.

## Fix

VCM is now driven both ways. MP4's 0.5 uA runs through a replica of the old VCM diode (MN6, now on VCMR) and an nfet_01v8 diode above it (MNA), whose gate VG drives a copy of MNA as a source follower (MNF) onto VCM, with a copy of MN6 (MN11) as its sink. VCM sits at the replica's level, and the follower sources far more than 0.5 uA as soon as VCM falls. MNA and MNF are regular-threshold devices, so MNF leaks little with PD high, when a clamp (MN12) grounds VG. The cost is 0.5 uA more while converting (power 54.95 uW at tt against 53.98). On the extracted cells at tt, VCM falls to 0.238 V during the first reset and is back at 0.310 V when the reset opens, against 0.360 V in later conversions. decode_sleep and wake_sleep read every code right at tt, ss_cold and ff_hot.
