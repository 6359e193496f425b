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

Figures are from the CI run of 2026-12-23 on a clean clone of commit 969b964 (`.ci/run`, 2173 s in all), which ran `signoff run signoff/khuphase_dac.toml` (SIGNOFF PASS, 23 s wall, 66 CPU s) and `signoff run signoff/khuphase.toml` (SIGNOFF PASS, 2119 s wall, 15651 CPU s). Its transistor figures equal those of the CI run of 2026-12-22 on commit a052f1d, before the control's clock gate. Transistor figures come from the schematic netlists of the leaf cells with junction areas and estimated wire loads, except the DAC array, which is the netlist extracted from its layout by Magic in every run of `signoff/khuphase.toml`. The control acts through `d_cosim`. The same model, logic and flow figures were first recorded with `signoff sim` in runs R11 to R14 (`doc/runs.rst`).

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| function_typical, codes right of eight (convert) | at least 8 | 8 | | | transistors, extracted DAC |
| function_corners, codes right of eight (convert) | at least 8 | 8 | 8 | 8 | transistors, extracted DAC |
| function_mismatch, codes right in each of ten samples | at least 8 | 8 in all ten | | | transistors, extracted DAC |
| startup, first two conversions after the supply ramp (wake) | at least 2 | 2 | 2 | 2 | transistors, extracted DAC |
| decode_0 to decode_3, bin centres, 600 mVpp | 8 each | 8 each | 8 each | 8 each | transistors, extracted DAC |
| comp_offset, sigma of 30 samples (mV) | at most 5 | 3.43 | | | schematic |
| comp_noise (mVrms) | at most 1.0 | 0.318 | 0.282 | 0.348 | transistors, .noise estimate |
| power (uW) | at most 70 | 43.00 | | | transistors, extracted DAC |
| sndr, 600 mVpp, worst of ten offset draws (dB) | at least 28 | 30.689 | 30.708 | 30.700 | model |
| sndr_range, departure over 300 to 900 mVpp (dB) | at most 3 | 0.721 | 0.692 | 0.699 | model |
| agreement, threshold phases (deg) | at most 2 | 0.031 | 0.063 | 0.000 | model against extracted transistors |
| erbw (kHz), stretch | at least 150 | 449.7 | 449.7 | 449.7 | model, end of the sweep |
| sndr_range_wide, 200 to 900 mVpp (dB), stretch | at most 3 | 1.428 | 1.393 | 1.381 | model |
| logic_bench, failures | 0 | 0 | | | control around the model |
| logic_coverage, conversions checked | at least 1000 | 1280 | | | control around the model |
| logic_reset, outputs unknown | 0 | 0 | | | Icarus |
| flow_setup, worst setup slack (ns) | at least 0 | 3.908 | | | routed logic, slow and fast |
| flow_hold, worst hold slack (ns) | at least 0 | 0.135 | | | routed logic, slow and fast |
| flow_routing, violations after routing | 0 | 0 | | | routed logic |
| logic_power (uW), stretch | | 11.52 | | | routed logic at tt |
| flow_gating, strobe gates' setup and hold slack (ns) | at least 0 | 0.323 | | | routed logic, slow and fast |
| total_power_uw, goal (uW) | at most 70 | 54.524 | | | power + logic_power |
| dac_thresholds, threshold shift from the ratios (deg) | at most 2 | 0.0010 | 0.0135 | 0.0014 | extracted DAC |
| dac_thresholds_budget, the same (deg) | at most 0.3 | 0.0010 | 0.0135 | 0.0014 | extracted DAC |
| decode_900mvpp, octant 0 at 900 mVpp | 8 | 8 | 8 | 8 | transistors, extracted DAC |
| th_settle_900mvpp, 35 ns after the R6 step (mV) | at most 0.4 | 0.096 | 0.044 | 0.177 | schematic |
| th_settle_900mvpp_lowv, the same at 1.62 V (mV) | at most 0.4 | 0.097 | 0.044 | 0.189 | schematic |
| th_low_900mvpp, low follower output (V) | at least 0.25 | 0.442 | 0.369 | 0.509 | schematic |
| th_sample_900mvpp, follower at R5 after a track from idle (mV) | at most 0.4 | 0.028 | 0.011 | 0.045 | schematic |

The rows from dac_thresholds_budget down are the project's own. The two dac rows are in `signoff/khuphase_dac.toml`, where the array passes DRC in KLayout and Magic and matches its schematic in LVS. The agreement bench finds the in-octant thresholds at 11.263, 21.786 and 34.976 degrees on transistors with the extracted DAC at tt (ideal 11.31, 21.80 and 34.99), and at 11.294, 21.786 and 35.008 degrees on the model.

The model (`model/khuphase_analog.sv`) is real-number SystemVerilog of the held path, the two DACs and the four comparators, driven by the unchanged `rtl/khuphase_ctrl.sv` in Icarus. Its `model` bench runs `dac_ratio` on the extracted DAC, `th_held`, `comp_offset` (nominal and ten fixed-seed mismatch samples) and `comp_noise` at the corner of the run, writes their figures to one parameter file, and converts 2048-point phase tones for ten fixed draws of the comparator offsets. `meas/sndr.tcl` takes the SNDR of each record. An ideal 5-bit quantizer reads 31.14 dB on the specified tone, not the 31.4 dB of the 6.02 N + 1.76 dB formula (failure note on the ideal quantizer figure), and the two tests that hold 31.4 dB stay in as listed misses.

The drawn DAC (`layout/khuphase_dac.tcl`, picture in `doc/khuphase_dac_layout.png`) is 76.2 um by 77.7 um, 5920.7 um2, with 569.1 fF of wiring capacitance in all (khuphase_dac.area_um2 and khuphase_dac.wiring_fF of the same CI run). TOPP and TOPN each carry 83.8 fF of it. Extracted alpha is 0.859, 0.864 and 0.853 at tt, ss_cold and ff_hot (recorded run R9).

Every block's shortest bench also ran once at five corners where the supply, temperature and passive ranges cross (`make crossings`, recorded runs R7 and R8), and every figure there meets its row.

The planted faults are a comparator pair entered with its finger width (caught by comp_offset), comparator latch loads with W and L swapped (a trip point shifted alike in every sample, which comp_offset's sigma does not see and the model's sndr_range catches), a DAC unit wired to the wrong group in the layout script (caught by LVS), a swapped sign in the odd-octant code of the control (caught by the logic bench) and a register of the control without its reset (caught by the reset test).

## Use

    make sim        # one conversion sequence at typical, prints the codes read
    make test       # control bench against ideal comparators, then the tcltest tests
    make layout     # the DAC array into build/layout/khuphase_dac.gds
    make crossings  # each block's shortest bench at the crossing corners
    make model-params  # the model's parameters at typical for the logic bench
    make plots      # the layout picture and the model's curves in doc/

`make` netlists the leaf cells with xschem into `build/`, builds the control into a `d_cosim` library with Verilator and draws the DAC array with Magic. CI (`.ci/run`) builds from source, runs `make test`, then `signoff run` whole on `signoff/khuphase_dac.toml` and `signoff/khuphase.toml`, prints the wall and CPU seconds of each, and prints the open items.

The project needs `signoff`, the sign-off command installed on the build machine. It judges every row of the specification at the tt, ss_cold and ff_hot corners and with fixed-seed mismatch, and the drawn array's DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing stands in `signoff/pending`.

Other tools: ngspice with `d_cosim`, xschem, Verilator, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts with Yosys and OpenROAD under `$FLOW_HOME`, tclsh with tcltest, GNU time, make, gnuplot for `make plots`, and the sky130A PDK under `$PDK_ROOT`.

## Departures from the plan

| item | plan | design | reason |
|---|---|---|---|
| DAC unit | near 30 fF | 39.6 fF (4.3 um cap_mim_m3_1 square) | alpha 0.853 to 0.864 over the corners on the extracted array with the comparator's input capacitance (recorded runs R3 and R9) |
| follower sink | 2 uA tracking, 5 uA from R4 to R8 | 2 uA tracking, 8 uA from R4 to R8 | the follower must reach its level after a track from idle (recorded run R8) and settle after the R6 step at 1.62 V with high capacitance (recorded runs R6 and R8) |
| follower | nfet_01v8_lvt W=20 L=1 | nfet_01v8_lvt W=40 L=0.5, 0.81 pF hold | same settling case (recorded run R6) |
| DAC bottom plates | met2 under the array | met1 tracks to met3 buses | less coupling to the plates above, so the references settle faster at ss_cold (failure note on the DAC's settling) |
| top-plate reset | in the switch row | at the north edge beside the top-plate buses | no long top-plate lines over the bottom-plate buses |

## Documents

- `doc/datasheet.rst`: the IP's reference manual, with its curves.
- `doc/porting.rst`: what changed from the published 1.2 V metal-capacitor design, and why.
- `doc/design_review.rst`: findings of the design reviews, their fixes and the runs that cover them.
- `doc/runs.rst`: recorded block and whole-circuit runs.
- `doc/failures/`: design failures met on the way, each with its cause and fix.
