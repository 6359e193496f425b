# Comparator tail under diffusion stress

## Failure

With the drawn sa and sb of every finger in the extracted netlists, the comparator's tail (M5, six 2 um fingers in one diffusion) carried 2.41 uA against a VBP reference current of 1.07 uA at tt, a ratio of 2.26 in place of 3. The new comp_tail bench read errors of 24.6, 30.0 and 21.7 % at tt, ss_cold and ff_hot (`signoff sim` of comp_tail on the extracted cells of commit 003470c). The reference fingers in the bias cell each have an open end (sa 0.29, sb 2.58 um), while four of the tail's six sit 2.58 um or more inside their diffusion. A probe of single fingers at the tail's VGS with the kit's models at tt put six tail fingers at 81 % of six reference fingers.

Redrawing the tail as three diffusions of two fingers, each finger with one open end like the reference's, left errors of 7.5, 10.8 and 6.1 % (same bench). The enable switch M6 sat between VDD and the tail's source and dropped 3.8 mV at tt, which came off the tail's VGS. The same probe gave the ratio as 2.99 at the tail's VDS and 2.81 with the source 3.8 mV below VDD.

## Fix

The tail stays in three diffusions of two fingers, and its source is now at VDD, like its reference's. M6 sits between the tail's drain and the pair's sources, so its drop comes off the tail's headroom alone. The errors are 0.45, 1.27 and 0.40 % (comp_tail_ratio in `signoff run signoff/khuphase_comp.toml`), and the tail carries 3.04 uA at tt. The schematic has the same order of M5 and M6.
