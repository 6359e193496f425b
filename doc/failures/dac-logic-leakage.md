# DAC steering logic leaked at ff_hot

## Cause

The first cut of the steering logic used pfet_01v8 at L = 0.15 um. The dac_ratio testbench at ff_hot (1.98 V, 85 C) showed 1.35 uA of quiet supply current for one DAC, which is 2.7 uW against the 2 uW budget of a DAC and its drivers. Nearly all of it came from the five steering cells. A single pfet_01v8 of W = 0.84 um, L = 0.15 um that is off draws 37 nA at ff_hot, while the same device at L = 0.25 um draws 6 pA.

## Fix

Every logic pfet of the DAC (inverters, NOR3, NAND3, the sample and reset drivers) is 0.25 um long, with its width unchanged. The quiet current at ff_hot fell to 3.6 nA. The long-channel delay inverters (L = 1 um) were left as they were. The break-before-make gap stayed above 0.45 ns at every corner.
