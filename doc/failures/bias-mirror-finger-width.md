# Comparator tail against the drawn bias mirror

## Failure

The bias cell's PMOS mirror (MP1 to MP4) had to be drawn in 2 um fingers to be interdigitated, while the first drawn comparator had its tail (M5, W=12 L=2) as one 12 um finger. The narrow fingers conduct more for the same gate voltage, so the drawn reference set VBP higher (bias_wake's final VBP at tt is 0.6931 V drawn against 0.6725 V on the schematic). In a DC run of the comparator with VBP from the bias cell at tt, the single wide tail carried 1.68 uA on the extracted cells (VBP 0.7064 V there) against 2.21 uA on the schematics. With the drawn bias the comparator's pair gm fell from about 20 to 15.4 uS, and the bisected trip point showed 0.68 mV of hysteresis at tt and 2.96 mV at ss_cold, where a decision against the prior state no longer resolved within the half cycle for inputs under about 1.5 mV.

## Fix

The tail is drawn as six 2 um fingers, the unit of the bias mirror, so the ratio of 3 holds whatever the width effect. The tail then carries 2.79 uA in the same DC run, the pair's gm is 24.9 uS, and the hysteresis is 0.23, 0.35 and 0.27 mV at tt, ss_cold and ff_hot (comp_trip on the extracted comparator and bias). The schematic keeps M5 as one device of W=12, which LVS matches against the six fingers.
