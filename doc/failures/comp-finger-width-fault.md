# Pair finger-width fault no longer caught

## Failure

The planted fault comp_pair_finger_width entered the comparator's input pair with its finger width, W=7.5 um with nf=4 in place of 30 um, in the schematic and the layout alike. On the schematic comparator it raised the 30-sample offset sigma from 3.43 to 5.71 mV, past the specification's 5 mV, and on the first drawn comparator ten samples gave 5.6 mV. Once the comparator's tail was drawn in the bias mirror's 2 um fingers, its current rose from 2.0 to 2.79 uA and the latch's share of the offset fell: the clean extracted comparator reads 3.05 mV and the fault 4.95 mV (CI run of commit 3a04205, fault folder comp_pair_finger_width), so comp_offset no longer catches it. The limit is the specification's and stays.

## Fix

The fault is withdrawn. Pair fingers at the LVT minimum length were tried as a stronger slip of the same kind, and the layout script does not draw the pair at that length without DRC errors, so no variant of the slip stands in. The circuit faults are now the latch loads with W and L swapped (comp_systematic, khuphase_comp) and a DAC group miscounted in both views (dac_thresholds, khuphase_dac).
