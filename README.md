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
| IBIAS | input | 1 uA into the pin, which sits at 0.65 V at tt (power bench of the CI run) |
| PD | input | power-down, active high; every block and the bias are off, D and VALID low |
| D[4:0] | output | phase code, 11.25 degrees a step, counter-clockwise from +I |
| VALID | output | high for one cycle from R8 of each conversion |

After PD falls the control waits 24 cycles for the bias lines, then converts continuously. The sampling instant is the rising edge of cycle 4 of each conversion.

## Results

Figures are from the CI run of 2026-12-24 on a clean clone of commit 1ab896a (`.ci/run` with an empty HOME, 1025 s in all on the 8-core build machine), which ran `signoff run` whole on every configuration in `signoff/`, and every one ended SIGNOFF PASS. Every leaf cell is drawn, so every transistor figure comes from the netlists that Magic extracts from the five layouts, with their wiring capacitance and the drawn diffusion stress of every finger, in every run. The control acts through `d_cosim`. Model figures come from the real-number model with parameters from block decks on the same netlists at the corner of the run.

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| function_typical, codes right of eight (convert) | at least 8 | 8 | | | extracted |
| function_corners, codes right of eight (convert) | at least 8 | 8 | 8 | 8 | extracted |
| function_mismatch, codes right in each of ten samples | at least 8 | 8 in all ten | | | extracted |
| startup, first two conversions after the supply ramps from zero and PD falls 700 ns later (wake) | at least 2 | 2 | 2 | 2 | extracted |
| decode_0 to decode_3, bin centres, 600 mVpp | 8 each | 8 each | 8 each | 8 each | extracted |
| comp_offset, sigma of 30 samples (mV) | at most 5 | 2.929 | | | extracted (3.43 on the schematic, CI run of fd0941a) |
| comp_noise, input-referred up to gm/(4C) (mVrms) | at most 1.0 | 0.439 | 0.379 | 0.491 | extracted, .noise estimate |
| power (uW) | at most 70 | 57.69 | | | extracted |
| sndr, 600 mVpp, worst of ten draws (dB) | at least 28 | 30.618 | 30.602 | 30.660 | model |
| sndr_range, departure over 300 to 900 mVpp (dB) | at most 3 | 0.773 | 0.819 | 0.719 | model |
| agreement, threshold phases (deg) | at most 2 | 0.108 | 0.170 | 0.060 | model against extracted |
| erbw (kHz), stretch | at least 150 | 449.7 | 449.7 | 449.7 | model, end of the sweep |
| sndr_range_wide, 200 to 900 mVpp (dB), stretch | at most 3 | 1.672 | 1.669 | 1.446 | model |
| logic_bench, failures | 0 | 0 | | | control around the model |
| logic_coverage, conversions checked | at least 1000 | 1422 | | | control around the model |
| logic_reset, outputs unknown | 0 | 0 | | | Icarus |
| flow_setup, worst setup slack (ns) | at least 0 | 3.908 | | | routed logic, slow and fast |
| flow_hold, worst hold slack (ns) | at least 0 | 0.135 | | | routed logic, slow and fast |
| flow_routing, violations after routing | 0 | 0 | | | routed logic |
| logic_power (uW), stretch | | 11.52 | | | routed logic at tt |
| flow_gating, strobe gates' setup and hold slack (ns) | at least 0 | 0.323 | | | routed logic, slow and fast |
| total_power_uw, goal (uW) | at most 70 | 69.21 | | | power + logic_power |
| sndr_typical, draw 0 on the nominal block runs (dB) | at least 30.2 | 30.978 | | | model |
| decode_900mvpp, octant 0 at 900 mVpp | 8 | 8 | 8 | 8 | extracted |
| decode_margin, smallest comparator input at a strobe of decode_0 (mV) | at least 15 | 22.08 | 22.19 | 21.69 | extracted |
| decode_sleep, bin centres 0 to 7 in the first eight conversions after a long power-down (supply steady, PD high at the operating point) | 8 | 8 | 8 | 8 | extracted |
| startup_sleep, first two of eight conversions of a rotating phasor after a long power-down (wake_sleep) | at least 2 | 2 | 2 | 2 | extracted |
| dac_thresholds, threshold shift from the ratios of both signs (deg) | at most 2 | 0.0010 | 0.0166 | 0.0014 | extracted DAC |
| dac_thresholds_budget, the same (deg) | at most 0.3 | 0.0010 | 0.0166 | 0.0014 | extracted DAC |
| comp_systematic, bisected trip point, no mismatch (mV) | at most 0.5 | 0.034 | 0.029 | 0.039 | extracted comparator |
| comp_tail_ratio, tail current against three times its VBP reference (%) | at most 3 | 0.46 | 1.27 | 0.39 | extracted comparator and bias |
| th_pair_offset, held-pair offset at 600 mVpp (mV) | at most 0.5 | 0.016 | 0.019 | 0.030 | extracted track-and-hold |
| th_settle_900mvpp, 35 ns after the R6 step (mV) | at most 0.4 | 0.136 | 0.055 | 0.260 | extracted track-and-hold |
| th_settle_900mvpp_lowv, the same at 1.62 V (mV) | at most 0.4 | 0.134 | 0.055 | 0.263 | extracted track-and-hold |
| th_low_900mvpp, low follower output (V) | at least 0.25 | 0.438 | 0.365 | 0.506 | extracted track-and-hold |
| th_sample_900mvpp, follower at R5 after a track from idle (mV) | at most 0.4 | 0.041 | 0.012 | 0.046 | extracted track-and-hold |
| bias_wake, bias lines against their final values after the 24-cycle wait (%) | at most 1 | 0.0003 | 0.00004 | 0.0005 | extracted bias |
| bbm_gap, smallest break-before-make gap (ns) | at least 0.3 | 1.25 | 1.10 | 1.15 | extracted drive and array |

The rows from sndr_typical down are the project's own. The dac rows are in `signoff/khuphase_dac.toml`, comp_systematic, comp_tail_ratio and the locked comp_noise row of the drawn comparator in `signoff/khuphase_comp.toml`, bias_wake in `signoff/khuphase_bias.toml`, bbm_gap in `signoff/khuphase_dac_drive.toml`, and the th rows in `signoff/khuphase_th.toml`. That configuration adds a corner of its own, ff_hot_lowv (ff, 85 C, 1.62 V, high resistors and capacitors), the case where the first follower sizing missed its settling, and there th_pair_offset reads 0.008 mV, th_settle_900mvpp 0.214 mV, th_low_900mvpp 0.503 V and th_sample_900mvpp 0.043 mV. Each of those configurations passes DRC in KLayout and in Magic and matches its schematic in LVS. On the extracted cells the agreement bench finds the in-octant thresholds at 11.319, 21.792 and 34.946 degrees at tt (ideal 11.31, 21.80 and 34.99), and the model at 11.372, 21.864 and 35.055 degrees.

The comparator's noise figure is the latch-node noise with the precharge switch open, referred to the comparator's own input at each frequency and integrated up to the preamplifier's noise bandwidth gm/(4C), 97 to 113 MHz over the corners. It is a .noise estimate, because ngspice has no periodic noise analysis. Dividing the output noise by the low-frequency gain, as the deck did before, read 0.252 mVrms at tt in the CI run of 0223002.

The drawn cells, each from one Magic script in `layout/` with a picture in `doc/` (`make plots`):

| cell | size (um) | area (um2) | wiring (fF) | matching |
|---|---|---|---|---|
| khuphase_dac | 76.2 x 77.7 | 5920.7 | 569.1 | groups in common centroid in a dummy ring, TOPP and TOPN units interleaved |
| khuphase_comp | 46.1 x 26.2 | 1209.0 | 153.7 | pair as ABBA over BAAB with dummies, loads and latch nodes mirrored about the pair's axis, tail in three diffusions of two fingers like its reference |
| khuphase_th | 59.0 x 58.6 | 3457.4 | 220.7 | halves mirrored, followers as ABBA beside BAAB in two diffusions, hold capacitors side by side |
| khuphase_bias | 129.5 x 26.0 | 3366.3 | 257.0 | mirrors in diffusions of two 2 um fingers (AB, BA), each finger with one open end, MP4 beside a dummy finger, cascode beside its mirror; the VCM follower and its sink each three copies of their replicas, every copy a diffusion of four fingers like its replica |
| khuphase_dac_drive | 108.4 x 6.6 | 710.3 | 183.7 | a row of five identical steering slices beside the shared reset and sample gates |

Areas and wiring are khuphase_CELL.area_um2 and khuphase_CELL.wiring_fF of the same CI run. The latch nodes xn and xp carry 18.09 and 18.14 fF. The comparator's tail is drawn in the 2 um fingers of the bias cell's PMOS mirror reference, in diffusions of two fingers so that every finger of both sees the same diffusion stress, and its enable switch sits below it, so the mirror ratio holds (failure notes on the tail against the drawn bias mirror and on the tail under diffusion stress).

The DAC drive turns a bottom-plate switch off through a fast inverter of each control line and lets the other switch of its pair on only after a delay inverter (4 and 5 um long) agrees, so its interlock is open-loop, and all five groups share one pair of sample lines. It holds 120 MOS devices in place of 248 and uses 4.96 pJ a sequence at tt (9.26 pJ before, recorded run R18). Its smallest gap is 1.10 to 1.25 ns over the corners, and 1.10 to 1.55 ns at the five crossing corners of `make crossings` (recorded run R21). The gaps are uneven from edge to edge: at ss_cold the bottom plates float for 10.7 ns when SMP falls at R5 and 6.6 ns when a cross bit falls, out of the half cycle that the references have to settle, because the delay inverters' rising edge is slow.

Power at tt splits as 8.47 uW in the bias cell with its pin, 37.06 uW in the two track-and-holds, 9.44 uW in the four comparators and 2.72 uW in the two DACs and drives (power bench of the same CI run, which meters each block's supply in a copy of the core). The bias cell's share includes the 1.69 uA of the VCM follower (operating point at tt, recorded run R23). With 0.935 uA into IBIAS, as the fixture then gave, the track-and-holds' share rose from 30.95 uW (CI run of commit 189f2fd on a clean clone) to 35.95 uW with the redrawn comparator and bias cell, and stayed there with the old drive in place (a power run on commit 82f059f with the drive of 5cf843b); its cause was not traced. With PD high the supply takes 19.5 nA at tt, 4.5 nA at ss_cold and 1430 nA at ff_hot 2 to 4 us after the supply ramp, with PD high from the ramp's start and the DAC top plates still where the ramp left them (pd_current on the extracted cells of commit 1ab896a, recorded run R23); after a long power-down, with the top plates settled, the current at ff_hot is higher and is not given.

The model (`model/khuphase_analog.sv`) is real-number SystemVerilog of the held path, the two DACs and the four comparators, driven by the unchanged `rtl/khuphase_ctrl.sv` in Icarus. Its `model` bench runs `dac_ratio`, `th_held`, `comp_trip` (the systematic offset), `comp_noise` and `th_lag` nominal, and `comp_offset` (the offset sigma) and `th_lag` in five fixed-seed mismatch samples each, at the corner of the run. Each held channel keeps its nominal offset from `th_lag` as an offset, apart from its gain, so an offset common to I and Q moves the model's thresholds as it moves the transistors'. Draws n and n + 5 of the ten take each channel's held offset, gain and track-mode lag from sample n of `th_lag`, and every draw its own comparator offsets from the sigma. The bench fails when the samples of either deck all read alike. The tone sweep for ERBW runs on draws 1 to 5, whose held samples differ. The `model_nominal` bench (`benches/model.tcl --nominal`) runs the nominal block decks alone and the specified tone on draw 0 (systematic offsets, nominal held path, noise), for the row sndr_typical. `meas/sndr.tcl` takes the SNDR of each record. An ideal 5-bit quantizer reads 31.14 dB on the specified tone, not the 31.4 dB of the 6.02 N + 1.76 dB formula (failure note on the ideal quantizer figure), and the two tests that hold 31.4 dB stay in as listed misses.

Every block's shortest bench also ran at five corners where the supply, temperature and passive ranges cross, on the schematic cells (`make crossings`, recorded runs R7 and R8) and again on the extracted cells (recorded run R18).

The planted faults are comparator latch loads with W and L swapped in the schematic and the layout alike (a trip point moved alike in every sample, caught by comp_systematic), a latch link drawn off its mirror image (caught by comp_systematic), a DAC unit wired to the wrong group in the layout script (refused by `make layout`, whose extraction runs the LVS match), a DAC group miscounted in the schematic and the layout alike (caught by dac_thresholds on the DAC alone, 4.76 degrees, and by sndr_typical on the model, 29.90 dB against 30.98), a swapped sign in the odd-octant code of the control (caught by the logic bench) and a register of the control without its reset (caught by the reset test).

The logic bench (`benches/logic.tcl`) runs the control around the model with the design's own ratios (k = 0.2, 0.4, 0.7 and 1 of each sign, alpha 0.85, held gain 0.9), comparator offsets drawn at the specification's 5 mV sigma and noise at its 1.0 mVrms. It skips a conversion whose phase lies within a comparator's drawn offset plus six sigma of noise of an edge, and runs 2,600 conversions between PD pulses so that more than 1,000 are checked. No bench reads a committed parameter file.

### CI time

| configuration | wall (s) | CPU (s) |
|---|---|---|
| khuphase_bias | 8.1 | 27.9 |
| khuphase_comp | 101.4 | 340.4 |
| khuphase_dac | 48.5 | 113.3 |
| khuphase_dac_drive | 31.5 | 97.4 |
| khuphase_th | 72.2 | 317.1 |
| khuphase | 720.6 | 5006.8 |
| all | | 5902.9 |

These are the sign-off runs of the CI run above. The CI of commit ec76de3, run on a clean clone on the same machine right after it on 2026-12-24, took 7596.7 CPU s over its configurations (1163 s in all), so this run takes 78 % of it, against the aim of 65 % (pending list, recorded run R23). Earlier pairs on this machine read 76 to 81 % (recorded runs R21 and R22). The same code varies by about 12 % in CPU seconds from run to run within a session, and more between sessions: the CI of ec76de3 took 5718.2 CPU s in the session before. Hosts differ about three times in speed a core: the CI of ec76de3 took 4,508 CPU s on the host where it was submitted and 14,110 CPU s on another. On 2 cores of a host like this one, or like the faster one, CI needs about 30 to 50 minutes; on 2 cores of the slower kind about 95 minutes (5,903 x 14,110 / 7,597 CPU s over two cores, with the build and tests), inside CI's 2-hour limit and with no room for the 6-bit variant. 4 cores of the slower kind need about 50 minutes.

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
