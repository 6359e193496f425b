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

Figures of the CI run of 2026-12-22 on a clean clone (`.ci/run`, which ends with `signoff run signoff/khuphase.toml`: SIGNOFF OPEN, 1641 s in all). A local sign-off run of the same day gave the same figures. Transistor figures are from the schematic netlists of the leaf cells with junction areas and estimated wire loads, the control acting through `d_cosim`. No layout is drawn yet, so no figure is from an extracted layout.

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| function_typical, codes right of eight (convert) | at least 8 | 8 | | | transistors |
| function_corners, codes right of eight (convert) | at least 8 | 8 | 8 | 8 | transistors |
| function_mismatch, codes right in each of ten samples | at least 8 | 8 in all ten | | | transistors |
| startup, first two conversions after the supply ramp (wake) | at least 2 | 2 | 2 | 2 | transistors |
| decode_0 to decode_3, bin centres, 600 mVpp | 8 each | 8 each | 8 each | 8 each | transistors, schematic DAC |
| comp_offset, sigma of 30 samples (mV) | at most 5 | 3.43 | | | schematic |
| comp_noise (mVrms) | at most 1.0 | 0.318 | 0.282 | 0.348 | transistors, .noise estimate |
| power (uW) | at most 70 | 33.79 | | | transistors |
| sndr (dB) | at least 28 | not built | | | model |
| sndr_range (dB) | at most 3 | not built | | | model |
| agreement (deg) | at most 2 | not built | | | model against transistors |
| decode_900mvpp, octant 0 at 900 mVpp | 8 | 8 | 8 | 8 | transistors |
| th_settle_900mvpp, 35 ns after the R6 step (mV) | at most 0.4 | 0.374 | 0.348 | 0.313 | schematic |
| th_low_900mvpp, low follower output (V) | at least 0.25 | 0.443 | 0.374 | 0.508 | schematic |

The last three rows are the project's own, from the settling case of the second design review. Until the model exists, the agreement bench prints the transistor thresholds alone: 11.23, 21.69 and 34.95 degrees at tt (ideal 11.31, 21.80 and 34.99).

The model, the logic bench and reset test, the OpenROAD flow of the control, the DAC layout and the planted faults are not built yet. Each stands in `signoff/pending` with its reason, which CI prints.

## Use

    make sim     # one conversion sequence at typical, prints the codes read
    make test    # control bench against ideal comparators, then the tcltest tests

`make` netlists the leaf cells with xschem into `build/` and builds the control into a `d_cosim` library with Verilator. CI (`.ci/run`) builds from source, runs `make test`, then `signoff run signoff/khuphase.toml` whole, and prints the open items.

The project needs `signoff`, the sign-off command installed on the build machine. It judges every row of the specification at the tt, ss_cold and ff_hot corners and with fixed-seed mismatch. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing stands in `signoff/pending`.

Other tools: ngspice with `d_cosim`, xschem, Verilator, tclsh with tcltest, make and the sky130A PDK under `$PDK_ROOT`.

## Departures from the plan

| item | plan | design | reason |
|---|---|---|---|
| DAC unit | near 30 fF | 39.6 fF (4.3 um cap_mim_m3_1 square) | alpha 0.861 to 0.870 over the corners with the comparator's input capacitance (recorded run R3) |
| follower sink | 2 uA tracking, 5 uA from R4 to R8 | 1 uA tracking, 6 uA from R4 to R8 | 0.4 mV within 35 ns after the R6 step at 900 mVpp, same average current (recorded run R6) |
| follower | nfet_01v8_lvt W=20 L=1 | nfet_01v8_lvt W=40 L=0.5, 0.81 pF hold | same settling case (recorded run R6) |

## Documents

- `doc/design_review.rst`: findings of the design reviews, their fixes and the runs that cover them.
- `doc/runs.rst`: recorded block and whole-circuit runs.
- `doc/failures/`: design failures met on the way, each with its cause and fix.
