# Latch-node balance of the first drawn comparator

## Failure

The first drawn comparator bisected to a trip point of 0.36 mV at tt with no mismatch. Two faults of balance were found on the extracted netlist. The load fingers were placed so that the drain strips of xn faced the common source twice while those of xp faced each other, which left the two latch nodes 7 % apart in capacitance. The strobe lines sb and pre ran nearer the xp link and coupled 0.118 against 0.066 fF and 0.165 against 0.139 fF into the two nodes. Deleting those coupling capacitors from the extracted netlist took the trip point to -0.02 mV, so the coupling of the strobe, at about 11 mV a femtofarad of asymmetry on pre, carried the offset, while the 7 % of static imbalance moved it by only 0.05 mV.

## Fix

Every finger of a row has its drain on the same side, mirrored in the other row. sb runs on met3 and pre on met4 along the pair's axis, pre's stub and via stack are mirrored at the precharge switch, and VSS walls stand around the loads. xn and xp now carry 18.09 and 18.13 fF of wiring (0.23 % apart), and the trip point is -0.024, -0.020 and -0.039 mV at tt, ss_cold and ff_hot (comp_trip on the extracted cell).
