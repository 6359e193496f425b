# Unequal top-plate loads in the drawn DAC

## Failure

The first extraction (`signoff extract signoff/khuphase_dac.toml khuphase_dac`) gave 3.29 fF between TOPP and TOPN. Almost all of it came from the two met3 top-plate buses, which ran side by side 0.6 um apart for 37 um above the array. A VSS met3 line between the buses cut that to 0.45 fF, but TOPP then carried 27.49 fF to VSS against 25.20 fF on TOPN, because the TOPP bus spanned columns 1 to 8 and the TOPN bus only columns 2 to 7. A load difference of that size unbalances the attenuation of the two halves by about 0.3 %.

The same run showed that the units in rows 1 and 5 had 2.61 fF of wiring capacitance from the top plate to their own bottom plate, against 2.68 fF elsewhere. The top-plate line of each column started inside the row-1 unit and did not cross the gap below it, as it does for every other unit.

## Fix

The TOPN bus is drawn as long as the TOPP bus, the VSS guard stays between them, and the top-plate lines start in the gap above the southern dummy row. With the bottom-plate wiring of the final layout, extraction gives 29.14 fF and 29.15 fF to VSS, 83.79 fF and 83.78 fF in total, 1.00 fF between TOPP and TOPN, and 2.669 to 2.686 fF a unit from each top plate to its own bottom plates.
