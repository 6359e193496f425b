# Diffusion stress in the track-and-hold followers

## Failure

The followers were drawn as one nfet_01v8_lvt diffusion of eight 10 um fingers (l 0.5) in the order A B B A A B B A, with A (MFP, OUTP from hp) on both end fingers. Once `make layout` wrote the drawn sa and sb of every finger into the extracted netlist (commit 003470c), the kit's stress terms gave A's end fingers more threshold than B's inner ones, and the held pair read an offset of -3.065, -3.050 and -3.080 mV at tt, ss_cold and ff_hot against the 0.5 mV of th_pair_offset (`signoff sim signoff/khuphase_th.toml th_offset` at each corner). The offset has the same sign in both channels, so it does not cancel in the DAC ratios away from k = +1.

## Fix

The followers are two diffusions of four fingers, ABBA to the west of BAAB, so each side owns two end fingers (sa 0.29 and 2.66) and two inner ones (sa 1.08 and 1.87), and the two sides stay in common centroid. The two kit cells share the guard-ring bar on the axis. The same benches read -0.0015, -0.0191 and 0.0067 mV. The sources of each side now lie on three stripes, one of them next to a ring bar, so OUTP and OUTN carry 11.94 and 11.49 fF of wiring against 11.90 and 9.21 fF before (build/stress/khuphase_th.spice). The schematic keeps MFP and MFN as one device of W=40 each.
