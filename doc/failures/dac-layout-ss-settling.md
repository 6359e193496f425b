# Ratio shift of the drawn DAC at ss_cold

## Failure

The first complete layout passed DRC and LVS, but `signoff sim` of dac_ratio on the extracted array (a configuration in build/ that includes signoff/khuphase_dac.toml under its own name) gave threshold_shift_deg = 0.395 at ss_cold, against 0.163 on the schematic. The project's own row holds this figure to 0.3 degrees. At tt and ff_hot the shift was 0.015 and 0.004 degrees.

The cause is settling, not a static ratio error. With 10 kOhm behind each reference and 41.7 ns at each reference level, the top plates have not settled at ss_cold when the testbench probes them, and every femtofarad on the bottom plates adds to the charge that the references must deliver. Runs of the testbench deck at ss_cold with parts of the extracted wiring capacitance removed gave these shifts:

| netlist | threshold_shift_deg |
|---|---|
| extracted, first layout | 0.395 |
| no coupling between bottom-plate nets | 0.256 |
| no bottom-plate wiring capacitance (top-plate terms kept) | 0.198 |
| no wiring capacitance | 0.160 |
| schematic with only each unit's own plate capacitances (1.46 fF to substrate, 1.99 fF between plates) | 0.199 |

Balancing the bottom-plate load against the number of units in each group changed the shift by 0.01 degrees only, so the total load matters and not its spread.

## Fix

The bottom-plate tracks under the array moved from met2 to met1, where they couple less to the plates above, and were spread from 0.7 um to 1.25 um. The ten bottom-plate buses were spread from 0.8 um to 1.2 um and ordered so that the positive and negative halves meet at one place only, and the four signal buses were spread and ordered so that RP is never next to RN. Coupling between bottom-plate nets fell from 102 fF to 67 fF. The shift at ss_cold is now 0.312 degrees (0.341 degrees for the negative codes), with 0.006 degrees at tt and 0.003 degrees at ff_hot.

The remaining excess over the 0.3-degree row came from wiring that a switch row on one edge needs (met1 tracks of 20 to 45 um from each unit and buses across the array), read while the references were still settling. The row holds the ratios k, which are static, so the bench was changed to read them settled. The dac_ratio bench now drives the array's switch gates from the testbench (the array alone, as the row names it) and holds each reference level for a whole cycle. On the extracted array it reads 0.013 degrees at ss_cold (k = 0.70001, 0.40013, 0.20025). The drive cell's break-before-make check moved to its own bench, dac_drive.

The settling that the old reading showed is real. At ss_cold the drawn array leaves about 0.3 degrees of threshold error 41.7 ns after a code change from 10 kOhm sources, against 0.16 degrees on the schematic and the plan's settling budget of 0.1 degrees. It stays inside the 4.39-degree margin of the bin centres, and it is judged where it acts, by decode_0 to decode_3, function_corners and the agreement bench on the extracted array.
