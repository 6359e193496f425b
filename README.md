# khuphase

khuphase is a 5-bit charge-redistribution phase-domain ADC on SKY130, converting at 1 MS/s from a 12 MHz clock. It digitizes the differential I and Q baseband of a body-area FSK/PSK receiver straight into a phase code, with the IQ-assisted algorithm of "A 5b 12.9 uW Charge-Redistribution Phase Domain ADC for Low Power FSK/PSK Demodulation" (Sections II and III). Held I is weighed against held Q in two unary DACs of 20 cap_mim_m3_1 units a side, segmented 17/3, 14/6 and 12/8, so no amplitude or arctangent is formed.

```
 IP,IN --[TH_I]--IH--+--> COMP_I1 (I > 0)
                     +--> DAC_I sample --+
                     +--> DAC_Q reference |   DAC_I --> COMP_I2 (Q > I, then |I| > k|Q|)
 QP,QN --[TH_Q]--QH--+--> COMP_Q1 (Q > 0) |
                     +--> DAC_Q sample ---+   DAC_Q --> COMP_Q2 (-Q > I, then |Q| > k|I|)
                     +--> DAC_I reference
 IBIAS, PD --[BIAS]--> mirror gates, VCM
 CLK, PD, 4 decisions --[CTRL]--> track, reset, sample, cross codes, strobes, enables, D[4:0], VALID
```

Each DAC samples its own channel from the track-and-hold followers and takes the other channel's held pair as its reference, so the follower gain and level shift cancel in every ratio. Step 1 strobes all four comparators and gives the octant. Steps 2 and 3 search the in-octant thresholds at k = 0.4, then 0.7 or 0.2 (11.31, 21.80 and 34.99 degrees).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IP, IN, QP, QN | input | differential I and Q, 1.2 V common mode, 300 to 900 mVpp differential |
| CLK | input | 12 MHz, twelve cycles a conversion |
| IBIAS | input | 1 uA into the pin, which sits at 0.64 V at tt (power bench of the CI run) |
| PD | input | power-down, active high; every block and the bias are off, D and VALID low |
| D[4:0] | output | phase code, 11.25 degrees a step, counter-clockwise from +I |
| VALID | output | high for one cycle from R8 of each conversion |

After PD falls the control waits 24 cycles for the bias lines, then converts continuously. The sampling instant is the rising edge of cycle 4 of each conversion.

## Results

Figures are from the CI run of 2026-12-23 on a clean clone of commit 0223002 (`.ci/run` with an empty HOME, 718 s in all on the 8-core build machine), which ran `signoff run` whole on every configuration in `signoff/`, and every one ended SIGNOFF PASS. Its figures equal those of the CI run of commit 3a04205, which also carried the planted fault comp_pair_finger_width, since withdrawn because the drawn comparator's offset sigma no longer catches it (4.95 mV against the specification's 5 mV, failure note on the finger-width fault). Every leaf cell is drawn, so every transistor figure comes from the netlists that Magic extracts from the five layouts, with their wiring capacitance, in every run. The control acts through `d_cosim`. Model figures come from the real-number model with parameters from block decks on the same extracted netlists at the corner of the run.

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| function_typical, codes right of eight (convert) | at least 8 | 8 | | | extracted |
| function_corners, codes right of eight (convert) | at least 8 | 8 | 8 | 8 | extracted |
| function_mismatch, codes right in each of ten samples | at least 8 | 8 in all ten | | | extracted |
| startup, first two conversions after the supply ramp (wake) | at least 2 | 2 | 2 | 2 | extracted |
| decode_0 to decode_3, bin centres, 600 mVpp | 8 each | 8 each | 8 each | 8 each | extracted |
| comp_offset, sigma of 30 samples (mV) | at most 5 | 3.05 | | | extracted (3.43 on the schematic, CI run of fd0941a) |
| comp_noise (mVrms) | at most 1.0 | 0.252 | 0.221 | 0.277 | extracted, .noise estimate |
| power (uW) | at most 70 | 46.28 | | | extracted |
| sndr, 600 mVpp, worst of ten draws (dB) | at least 28 | 30.673 | 30.690 | 30.654 | model |
| sndr_range, departure over 300 to 900 mVpp (dB) | at most 3 | 0.795 | 0.793 | 0.802 | model |
| agreement, threshold phases (deg) | at most 2 | 0.063 | 0.000 | 0.031 | model against extracted |
| erbw (kHz), stretch | at least 150 | 449.7 | 449.7 | 449.7 | model, end of the sweep |
| sndr_range_wide, 200 to 900 mVpp (dB), stretch | at most 3 | 1.477 | 1.445 | 1.527 | model |
| logic_bench, failures | 0 | 0 | | | control around the model |
| logic_coverage, conversions checked | at least 1000 | 1344 | | | control around the model |
| logic_reset, outputs unknown | 0 | 0 | | | Icarus |
| flow_setup, worst setup slack (ns) | at least 0 | 3.908 | | | routed logic, slow and fast |
| flow_hold, worst hold slack (ns) | at least 0 | 0.135 | | | routed logic, slow and fast |
| flow_routing, violations after routing | 0 | 0 | | | routed logic |
| logic_power (uW), stretch | | 11.52 | | | routed logic at tt |
| flow_gating, strobe gates' setup and hold slack (ns) | at least 0 | 0.323 | | | routed logic, slow and fast |
| total_power_uw, goal (uW) | at most 70 | 57.80 | | | power + logic_power |
| decode_900mvpp, octant 0 at 900 mVpp | 8 | 8 | 8 | 8 | extracted |
| decode_margin, smallest comparator input at a strobe of decode_0 (mV) | at least 15 | 22.07 | 22.26 | 21.72 | extracted |
| th_settle_900mvpp, 35 ns after the R6 step (mV) | at most 0.4 | 0.089 | 0.028 | 0.178 | extracted |
| th_settle_900mvpp_lowv, the same at 1.62 V (mV) | at most 0.4 | 0.088 | 0.028 | 0.189 | extracted |
| th_low_900mvpp, low follower output (V) | at least 0.25 | 0.443 | 0.370 | 0.509 | extracted |
| th_sample_900mvpp, follower at R5 after a track from idle (mV) | at most 0.4 | 0.012 | 0.004 | 0.035 | extracted |
| dac_thresholds, threshold shift from the ratios (deg) | at most 2 | 0.0010 | 0.0135 | 0.0014 | extracted DAC |
| dac_thresholds_budget, the same (deg) | at most 0.3 | 0.0010 | 0.0135 | 0.0014 | extracted DAC |
| comp_systematic, bisected trip point, no mismatch (mV) | at most 0.5 | 0.034 | 0.024 | 0.044 | extracted comparator |
| th_pair_offset, held-pair offset at 600 mVpp (mV) | at most 0.5 | 0.006 | 0.006 | 0.008 | extracted track-and-hold |
| bias_wake, bias lines against their final values after the 24-cycle wait (%) | at most 1 | 0.00002 | 0.00004 | 0.00002 | extracted bias |
| bbm_gap, smallest break-before-make gap (ns) | at least 0.3 | 1.05 | 1.85 | 0.70 | extracted drive and array |

The rows from decode_900mvpp down are the project's own. The dac rows are in `signoff/khuphase_dac.toml`, comp_systematic and the locked comp_noise row of the drawn comparator in `signoff/khuphase_comp.toml`, th_pair_offset in `signoff/khuphase_th.toml`, bias_wake in `signoff/khuphase_bias.toml` and bbm_gap in `signoff/khuphase_dac_drive.toml`. Each of those configurations passes DRC in KLayout and in Magic and matches its schematic in LVS. On the extracted cells the agreement bench finds the in-octant thresholds at 11.263, 21.817 and 35.008 degrees at tt (ideal 11.31, 21.80 and 34.99), and the model at 11.326, 21.817 and 35.008 degrees.

The drawn cells, each from one Magic script in `layout/` with a picture in `doc/` (`make plots`):

| cell | size (um) | area (um2) | wiring (fF) | matching |
|---|---|---|---|---|
| khuphase_dac | 76.2 x 77.7 | 5920.7 | 569.1 | groups in common centroid in a dummy ring, TOPP and TOPN units interleaved |
| khuphase_comp | 46.1 x 26.2 | 1209.0 | 151.5 | pair as ABBA over BAAB with dummies, loads and latch nodes mirrored about the pair's axis |
| khuphase_th | 59.0 x 58.6 | 3457.4 | 218.7 | halves mirrored, followers as ABBA beside BAAB in two diffusions, hold capacitors side by side |
| khuphase_bias | 85.9 x 26.0 | 2234.2 | 174.5 | mirror reference and outputs interdigitated in 2 um fingers, cascode beside its mirror |
| khuphase_dac_drive | 170.7 x 6.6 | 1117.8 | 324.9 | a standard-cell-like row of five identical steering slices |

Areas and wiring are khuphase_CELL.area_um2 and khuphase_CELL.wiring_fF of the same CI run. The latch nodes xn and xp carry 18.09 and 18.13 fF. The comparator's tail is drawn in the 2 um fingers of the bias cell's PMOS mirror reference, so the mirror ratio holds (failure note on the tail against the drawn bias mirror).

Power at tt splits as 6.14 uW in the bias cell with its pin, 28.31 uW in the two track-and-holds, 6.52 uW in the four comparators and 5.30 uW in the two DACs and drives (power bench of the same CI run, which meters each block's supply in a copy of the core). With PD high the supply takes 8.3 nA at tt, 4.5 nA at ss_cold and 645 nA at ff_hot (pd_current, recorded run R18).

The model (`model/khuphase_analog.sv`) is real-number SystemVerilog of the held path, the two DACs and the four comparators, driven by the unchanged `rtl/khuphase_ctrl.sv` in Icarus. Its `model` bench runs `dac_ratio`, `th_held`, `comp_trip` (the systematic offset), `comp_noise` and `th_lag` nominal, and `comp_offset` (the offset sigma) and `th_lag` in five fixed-seed mismatch samples each, at the corner of the run. Each held channel keeps its nominal offset from `th_lag` as an offset, apart from its gain, so an offset common to I and Q moves the model's thresholds as it moves the transistors'. Draws n and n + 5 of the ten take each channel's held offset, gain and track-mode lag from sample n of `th_lag`, and every draw its own comparator offsets from the sigma. The bench fails when the samples of either deck all read alike. The tone sweep for ERBW runs on draws 1 to 5, whose held samples differ. The `model_nominal` bench (`benches/model.tcl --nominal`) runs the nominal block decks alone and the specified tone on draw 0 (systematic offsets, nominal held path, noise), for the row sndr_typical. `meas/sndr.tcl` takes the SNDR of each record. An ideal 5-bit quantizer reads 31.14 dB on the specified tone, not the 31.4 dB of the 6.02 N + 1.76 dB formula (failure note on the ideal quantizer figure), and the two tests that hold 31.4 dB stay in as listed misses.

Every block's shortest bench also ran at five corners where the supply, temperature and passive ranges cross, on the schematic cells (`make crossings`, recorded runs R7 and R8) and again on the extracted cells (recorded run R18).

The planted faults are comparator latch loads with W and L swapped in the schematic and the layout alike (a trip point moved alike in every sample, caught by comp_systematic), a latch link drawn off its mirror image (caught by comp_systematic), a DAC unit wired to the wrong group in the layout script (refused by `make layout`, whose extraction runs the LVS match), a DAC group miscounted in the schematic and the layout alike (caught by dac_thresholds on the DAC alone and by sndr_typical on the model), a swapped sign in the odd-octant code of the control (caught by the logic bench) and a register of the control without its reset (caught by the reset test).

The logic bench (`benches/logic.tcl`) runs the control around the model with the design's own ratios (k = 0.2, 0.4, 0.7 and 1 of each sign, alpha 0.85, held gain 0.9), comparator offsets drawn at the specification's 5 mV sigma and noise at its 1.0 mVrms. It skips a conversion whose phase lies within a comparator's drawn offset plus six sigma of noise of an edge, and runs 2,600 conversions between PD pulses so that more than 1,000 are checked. No bench reads a committed parameter file.

### CI time

| configuration | wall (s) | CPU (s) |
|---|---|---|
| khuphase_bias | 4.1 | 15.1 |
| khuphase_comp | 68.5 | 233.5 |
| khuphase_dac | 23.2 | 67.8 |
| khuphase_dac_drive | 32.2 | 98.0 |
| khuphase_th | 5.1 | 19.1 |
| khuphase | 560.5 | 4300.3 |
| all | | 4733.8 |

The sign-off of commit fd0941a (two configurations) took 5836 CPU s on the same machine in the same session (recorded run R17). The new sign-off takes 81 % of it, past the aim of 40 % (pending list). On a 2-core machine the whole run is expected near 40 minutes, or 80 minutes on a machine twice as slow, inside CI's 2-hour limit.

## Use

    make sim        # one conversion sequence at typical, prints the codes read
    make test       # control bench against ideal comparators, then the tcltest tests
    make layout     # the five drawn cells, extracted, with the drawn stress of every finger
    make crossings  # each block's shortest bench at the crossing corners
    make plots      # the layout pictures and the model's curves in doc/

`make` netlists the leaf cells with xschem into `build/`, builds the control into a `d_cosim` library with Verilator and draws the five leaf cells with Magic. Each cell is then extracted through signoff's LVS match (`signoff extract`), and the build fails when the layout does not match its schematic or when a net that a bench probes (xp, xn, hp, hn, sap, san) is missing. Magic writes no sa, sb or sd, so every layout script notes the drawn diffusion lengths of each MOS finger it places (`stress` and `device` in `layout/common.tcl`), and `layout/stress.tcl` adds them to the extracted netlist as `build/stress/CELL.spice`. It fails when an extracted device and a noted finger do not pair up one to one. Every configuration signs off on those netlists through its `extracted` key, so every simulation carries the kit's diffusion-stress terms. CI (`.ci/run`) builds from source, runs `make test`, then `signoff run` whole on every configuration in `signoff/`, the cells first and the converter last, prints the wall and CPU seconds of each and their CPU total, and prints the open items.

The project needs `signoff`, the sign-off command installed on the build machine. It judges every row of the specification at the tt, ss_cold and ff_hot corners and with fixed-seed mismatch, and each drawn cell's DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing stands in `signoff/pending`.

Other tools: ngspice with `d_cosim`, xschem, Verilator, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts with Yosys and OpenROAD under `$FLOW_HOME`, tclsh with tcltest, GNU time, make, gnuplot for `make plots`, and the sky130A PDK under `$PDK_ROOT`.

## Departures from the plan

| item | plan | design | reason |
|---|---|---|---|
| DAC unit | near 30 fF | 39.6 fF (4.3 um cap_mim_m3_1 square) | alpha 0.853 to 0.864 over the corners on the extracted array with the comparator's input capacitance (recorded runs R3 and R9) |
| follower sink | 2 uA tracking, 5 uA from R4 to R8 | 2 uA tracking, 8 uA from R4 to R8 | the follower must reach its level after a track from idle (recorded run R8) and settle after the R6 step at 1.62 V with high capacitance (recorded runs R6 and R8) |
| follower | nfet_01v8_lvt W=20 L=1 | nfet_01v8_lvt W=40 L=0.5, 0.81 pF hold | same settling case (recorded run R6) |
| DAC bottom plates | met2 under the array | met1 tracks to met3 buses | less coupling to the plates above, so the references settle faster at ss_cold (failure note on the DAC's settling) |
| top-plate reset | in the switch row | at the north edge beside the top-plate buses | no long top-plate lines over the bottom-plate buses |
| comparator tail | W=12 L=2 | six fingers of W=2 L=2 in three diffusions, enable switch between the tail and the pair | the bias cell's mirror reference is drawn in 2 um fingers, and a wide tail mirrored it 24 % low (failure note on the tail against the drawn bias mirror). The switch above the tail took 6 % off its current at tt (failure note on the tail under diffusion stress) |

## Documents

- `doc/datasheet.rst`: the IP's reference manual, with its curves.
- `doc/porting.rst`: what changed from the published 1.2 V metal-capacitor design, and why.
- `doc/design_review.rst`: findings of the design reviews, their fixes and the runs that cover them.
- `doc/runs.rst`: recorded block and whole-circuit runs.
- `doc/failures/`: design failures met on the way, each with its cause and fix.
