# Tail ratio bench read the latch and the integrator

## Failure

The first comp_tail took the tail current from the supply of a comparator at a DC operating point, less that of a disabled copy. The operating point left both SR latches at their metastable point (q and qb at 0.91 V at tt), whose NOR gates drew 34 uA, and the run was voided. A transient with one strobe to set the latch then read currents that wandered by up to 10 % while VBP stayed within 0.3 mV (the reference current read 1.04 to 1.09 uA over 3 us at tt). Trapezoidal integration left ringing on the decoupling capacitors in the branch currents. A second reading with the comparator disabled did not serve either, because the open enable switch still held the tail's source at 1.69 V at ff_hot and its leakage ran on through the biased tail.

## Fix

The bench strobes once, reads the supply current in precharge at 1.4 us, and reads it again at 3.9 us after power-down has clamped VBP to VDD, which turns the tail off and leaves the logic's leakage (0.33 uA at ff_hot, 4 nA at tt). It integrates with gear, under which the reference current holds at 1.0667 uA from 0.2 to 1.4 us at tt.
