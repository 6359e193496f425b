# Power at the documented bias current

## Failure

The documents give IBIAS as 1 uA into the pin, but the whole-converter fixture took the reference as 1 uA with 10 MOhm from IBIAS to ground, so 65 nA of it went to the resistor and every bias current ran 6.5 % low; the block decks that returned the resistor to VDD ran 11.5 % high. With 1 uA into the pin, the power deck at tt read 59.89 uW on the extracted cells, 71.41 uW with the routed logic's 11.52 uW, over the specification's 70 uW. The fixture had read 56.92 and 68.44 uW.

## Cause

The VCM follower, added for the conversions after a long power-down, takes 1.74 uA from VDD at tt while the converter is on (operating point with 1 uA into IBIAS), and the bias cell's share rose from 6.16 to 9.13 uW (CI runs of 82f059f and bc66d50, both at 0.935 uA). The resistor beside the reference hid 2.98 uW of the total on the same cells.

## Fix

Every bench's reference is an ideal 1 uA source into IBIAS. The bias cell's cascode MN2 takes its gate from VG, the follower's gate one nfet_01v8 Vgs over the VCM replica, in place of a branch of its own (MP3 with its 0.5 uA into the weak diode MN5, and MN5's clamp MN9). VG stands 0.80 to 1.13 V over the three corners, where the old gate stood 0.81 to 0.92 V, so MN1's drain sits at 0.26 V at tt and MN2 stays saturated. MP3's finger stays as a dummy beside MP4. The power deck at tt reads 57.69 uW, 69.21 uW with the logic.

Two more savings were drawn and left out. With three copies of the VBP and of the VBN decoupling (56.83 uW), decode_sleep read 5 of 8 at ff, 85 C, 1.62 V with high passives, and 8 of 8 with the VBN copies alone; why the stiffer VBP cost those codes was not traced. With three copies of the VBN decoupling alone (57.23 uW), th_settle_900mvpp read 0.58 mV at ss_cold and 1.04 mV at ff_hot against 0.4, and the low follower output took 67 and 99 ns to settle, where one copy takes 0.055 and 0.260 mV.
