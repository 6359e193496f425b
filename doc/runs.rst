Recorded runs
=============

These runs back the serious findings of the design review. Each is one bench at one corner, made with
``signoff sim signoff/khuphase.toml BENCH --corner CORNER`` on 2026-12-22. R1 to R6 are on the
schematic netlists of the leaf cells (transistors, junction areas and estimated wire loads), and the
later runs say which netlists they use. Wall times are for one ngspice
thread on the 8-core build machine. Where other runs shared the machine, the time says so.

R1 Track-and-hold tracking at ss_cold, 900 mVpp
-----------------------------------------------

``th_track`` at ss_cold drives a 281.25 kHz tone of 900 mVpp through 10 kOhm a pin and samples it at a
cycle-4 edge, with the hold node loaded by its follower and the follower by a DAC-sized load.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
   * - input at the sampling edge (mV)
     - -450
   * - hold-node error against the input (track_err_mv)
     - -14.1
   * - held output, differential (mV)
     - -404.3
   * - held-path gain
     - 0.898
   * - follower output range (V)
     - 0.376 to 0.835
   * - sink headroom (mV)
     - 285.8

The pfet_01v8_lvt switch tracks at the low pin (0.975 V). The 14 mV error is the lag of the source and
switch resistance at the tone's steepest point, and it is common to I and Q as far as they match.

R2 Comparator at ss_cold, 0.45 and 0.85 V common mode
-----------------------------------------------------

``comp_cm`` at ss_cold applies 2 mV of each sign at 0.45 V and at 0.85 V common mode, through 10 kOhm a
pin onto a 0.6 pF top-plate stand-in.

.. list-table::
   :header-rows: 1

   * - Common mode
     - Sign
     - Decision
     - Strobe to output (ns)
   * - 0.45 V
     - positive
     - right
     - 24.4
   * - 0.45 V
     - negative
     - right
     - 24.5
   * - 0.85 V
     - positive
     - right
     - 25.0
   * - 0.85 V
     - negative
     - right
     - 25.1

The comparator resolves inside the 41.7 ns half cycle at both ends of the range. The delay is up to
0.1 ns past the 25 ns target of the plan's budget, with 2 mV at the input.

R3 DAC ratios and comparator offset
-----------------------------------

``dac_ratio`` at each corner, and ``comp_offset`` at tt with 30 fixed-seed mismatch samples
(``--samples 30``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - alpha
     - 0.866
     - 0.870
     - 0.861
   * - k at +0.7, -0.4, +0.2
     - 0.700, -0.400, 0.200
     - 0.700, -0.401, 0.201
     - 0.700, -0.400, 0.200
   * - smallest break-before-make gap (ns)
     - 0.745
     - 1.3
     - 0.488

The comparator offset sigma over 30 samples is 3.43 mV (samples from -5.81 to 5.85 mV), against the
specification's 5 mV. It misses the plan's 3 mV target, which was set for the yield of the mismatch
row.

R4 Agreement bench run time
---------------------------

``agreement`` at tt bisects the three octant-0 thresholds on the reduced deck, ten trials each, in three
parallel processes. It printed thresholds of 11.232, 21.692 and 34.945 degrees (ideal 11.31, 21.80 and
34.99) and bisection_seconds = 141.1, alone on the machine. In the whole sign-off run of the same day,
sharing the machine with the other benches, it took 295 s at tt, 314 s at ss_cold and 314 s at ff_hot,
with every threshold within 0.04 degrees of its tt value.

R5 Whole-circuit run time
-------------------------

``convert`` runs 9.95 us, the 24-cycle wait and eight conversions.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wall time (s)
     - Wall time / 8 (s)
   * - tt
     - 222
     - 27.8
   * - ss_cold
     - 252
     - 31.5

Both runs were alone on the machine. The first circuit misses the plan's budget of 20 s a conversion at
ss_cold (31.5 s). The whole sign-off run of the same day, with eight runs at a time on the machine, took
1766 s for its specification check. The CI run of the same day on a clean clone took 1641 s in all, of
which the specification check took 1606 s, against the aim of 30 minutes.

R6 Follower settling after the R6 step, 900 mVpp
------------------------------------------------

``th_settle`` at each corner holds the low side of a 900 mVpp sample on a follower and steps a 0.3 pF
coupling capacitor into its output, which pushes about 100 fC as a DAC group does at R6. With the
0.75 pF load the output carries about 1.05 pF.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - low follower output (V)
     - 0.443
     - 0.374
     - 0.508
   * - kick (mV)
     - 82.7
     - 83.5
     - 81.8
   * - error 35 ns after the step (mV)
     - 0.374
     - 0.348
     - 0.313
   * - time to 0.4 mV (ns)
     - 34.7
     - 34.3
     - 33.9

The first sizing missed this budget (2.58 mV after 49.3 ns at ss_cold). The failure note on the
track-and-hold settling gives the cause and the fix.

R7 Comparator, DAC and wake-up at the crossing corners
------------------------------------------------------

The sign-off corners pair slow devices with the cold end and the low supply, and fast devices with the
hot end and the high supply. The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow the
crossings below, which are run once outside CI. They are held in a configuration that includes the
sign-off one and adds five corners (``make crossings`` writes it to ``build/khuphase_crossings.toml``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_nominal_rc
     - ss
     - 1.62
     - -40
     - nominal
   * - ff_hot_lowv
     - ff
     - 1.62
     - 85
     - low
   * - ss_cold_low_rc
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_high_rc
     - ff
     - 1.98
     - 85
     - high
   * - ff_lowv_high_rc
     - ff
     - 1.62
     - 85
     - high

Each figure comes from ``signoff sim build/khuphase_crossings.toml BENCH --corner CORNER`` on
2026-12-22, on the schematic netlists of the leaf cells. Other simulations shared the machine during
every run, so the wall times are upper bounds. ``comp_cm`` applies 2 mV of each sign at 0.45 V and
0.85 V common mode as in R2, and its delay runs from the strobe edge to the output.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_nominal_rc
     - ff_hot_lowv
     - ss_cold_low_rc
     - ff_hot_high_rc
     - ff_lowv_high_rc
   * - comp_cm, decisions right of four
     - 4
     - 4
     - 4
     - 4
     - 4
   * - comp_cm, delay at 0.45 V, positive (ns)
     - 24.3
     - 22.8
     - 24.2
     - 18.8
     - 23.1
   * - comp_cm, delay at 0.45 V, negative (ns)
     - 24.4
     - 22.9
     - 24.3
     - 18.8
     - 23.1
   * - comp_cm, delay at 0.85 V, positive (ns)
     - 24.9
     - 22.5
     - 24.8
     - 18.7
     - 22.7
   * - comp_cm, delay at 0.85 V, negative (ns)
     - 25.0
     - 22.5
     - 24.9
     - 18.7
     - 22.8
   * - comp_cm, wall time (s)
     - 3
     - 4
     - 4
     - 3
     - 3
   * - comp_noise, input-referred noise (mVrms)
     - 0.282
     - 0.357
     - 0.282
     - 0.348
     - 0.357
   * - comp_noise, pair gm (uS)
     - 20.7
     - 18.7
     - 20.7
     - 19.7
     - 18.7
   * - comp_noise, low-frequency gain
     - 1.93
     - 2.09
     - 1.93
     - 2.13
     - 2.09
   * - comp_noise, latch capacitance (fF)
     - 47.1
     - 46.2
     - 47.1
     - 46.9
     - 46.2
   * - comp_noise, noise bandwidth (MHz)
     - 109.8
     - 101.3
     - 109.8
     - 104.8
     - 101.3
   * - comp_noise, wall time (s)
     - 1
     - 1
     - 1
     - 1
     - 1
   * - dac_ratio, alpha (extracted array)
     - 0.859
     - 0.853
     - 0.853
     - 0.864
     - 0.864
   * - dac_ratio, k at +0.7, +0.4, +0.2
     - 0.7000, 0.4001, 0.2001
     - 0.7000, 0.4000, 0.2000
     - 0.7000, 0.4000, 0.2000
     - 0.7000, 0.4000, 0.2000
     - 0.7000, 0.4000, 0.2000
   * - dac_ratio, threshold_shift_deg
     - 0.0060
     - 0.0014
     - 0.0019
     - 0.0011
     - 0.0012
   * - dac_ratio, top_offset_mv
     - 0.0057
     - 0.0057
     - 0.0062
     - 0.0048
     - 0.0043
   * - dac_drive, smallest break-before-make gap (ns)
     - 1.3
     - 0.85
     - 1.3
     - 0.5
     - 0.85
   * - dac_drive, energy over the sequence (pJ)
     - 4.59
     - 5.01
     - 4.59
     - 7.96
     - 5.01
   * - wake, VALID strobes
     - 2
     - 2
     - 2
     - 2
     - 2
   * - wake, codes right of two
     - 2
     - 2
     - 2
     - 2
     - 2
   * - wake, wall time (s)
     - 162
     - 102
     - 73
     - 62
     - 57

Every figure meets its row. The comparator decides right at both common modes within the 41.7 ns half
cycle, at most 25.0 ns at ss_cold_nominal_rc, and its noise stays at 0.357 mVrms or less against the
specification's 1.0 mVrms. The bias and the whole converter wake up and give both codes right at every
crossing. The noise estimate is the same at the nominal and low passive corners, because it is
formed from the comparator's own transistors and not from the input plates.

The wake runs are on the converter with the DAC drive split into its own cell. The first two wake runs,
at ss_cold_nominal_rc and ff_hot_lowv, were made on the converter before the split, and they also gave
two codes right of two (63 s each). They were then repeated on the split converter, and the table holds
the repeats.

The ``dac_ratio`` and ``dac_drive`` rows are on the extracted array (R9), with the drive and the other
cells as schematics. The comparator and wake-up runs were made before the track-and-hold sinks were
raised (R8), so the wake runs hold the first sink sizes. The track-and-hold benches at these corners
are in R8.

Comparator offset at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/khuphase.toml comp_offset --corner ss_cold --samples 30`` ran the 30 fixed-seed
mismatch samples (seeds 1 to 30) of R3 at ss_cold in 83 s. The sigma below is the standard deviation
with n - 1 of the 30 ``offset_mv`` values in the samples' logs, and it agrees with the sigma that
signoff printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (R3)
     - ss_cold
   * - offset sigma (mV)
     - 3.43
     - 3.42
   * - samples (mV)
     - -5.81 to 5.85
     - -5.82 to 5.84
   * - mean (mV)
     -
     - -0.10

Both meet the specification's 5 mV. The bench ramps the input at 10 mV/us and strobes every 83.3 ns, so
each offset is read on a grid of about 0.83 mV. A shift of the offsets smaller than that step between
corners cannot show in these figures.

R8 Follower at the DAC's sampling edge
--------------------------------------

``th_sample`` drives both track-and-holds through 10 kOhm a pin with the control timing of the
converter. Each follower output carries a stand-in of one DAC sample side (one cap_mim_m3_1 of the
area of 20 units and 30 fF of bottom plate behind sample, straight and crossed switch pairs), the four
comparators and 45 fF of wiring. The bench holds a phase of 0 degrees one conversion after a sample at
-90 degrees, so the falling output starts its track from the idle level. Each output at R5 is compared
with the same output in a run whose sinks stay on from the previous R8, so that every edge from R4 on
is the same and only the idle differs. The runs use reltol = 1e-4.

.. list-table::
   :header-rows: 1

   * - Figure (mV)
     - tt
     - ss_cold
     - ff_hot
   * - sample_err_900_mv, first sizing (1 uA tracking, 6 uA from R4)
     - 2.99
     - 4.05
     - 1.81
   * - sample_err_300_mv, 600, 900 (2 uA tracking, 8 uA from R4)
     - 0.019, 0.023, 0.028
     - 0.023, 0.010, 0.011
     - 0.028, 0.027, 0.045
   * - f4_err_900_mv, the same at F4
     - 0.041
     - 0.019
     - 0.063
   * - drift_diff_mv, R4 to F5, 600 mVpp
     - 8.78
     - 7.60
     - 10.07
   * - drift_diff_r5_mv, R5 to F5
     - -0.38
     - -0.22
     - -0.30
   * - th_settle_900mvpp, new sizing
     - 0.096
     - 0.044
     - 0.177
   * - th_low_900mvpp (V), new sizing
     - 0.442
     - 0.369
     - 0.509

The first sizing missed the project's 0.4 mV limit at every corner. The falling output was still about
80 mV above its level at R4, and the rest of its fall coupled into the floating hold node. The
failure note on the track-and-hold at the sampling edge gives the cause and the fix. The drift from R4
to F5 is mostly the same 3.3 % step of both pairs' differential outputs as VBN recovers, which cancels
in every ratio. The power bench at tt read 42.62 uW with the new sizing on the schematic DAC,
against 33.79 uW for the first circuit.

The track-and-hold benches at the crossing corners of R7, after the change
(``signoff sim build/khuphase_crossings.toml th_track th_settle th_sample``):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_nominal_rc
     - ff_hot_lowv
     - ss_cold_low_rc
     - ff_hot_high_rc
     - ff_lowv_high_rc
   * - th_sample, sample_err_900_mv (mV)
     - 0.006
     - 0.030
     - 0.008
     - 0.034
     - 0.035
   * - th_settle, settle_err_mv (mV)
     - 0.075
     - 0.189
     - 0.090
     - 0.098
     - 0.189
   * - th_settle, low follower output (V)
     - 0.372
     - 0.509
     - 0.375
     - 0.502
     - 0.507
   * - th_track, gain
     - 0.901
     - 0.906
     - 0.905
     - 0.897
     - 0.899
   * - th_track, output range (V)
     - 0.365 to 0.814
     - 0.495 to 0.950
     - 0.364 to 0.815
     - 0.493 to 0.950
     - 0.494 to 0.949
   * - th_track, sink headroom (mV)
     - 266
     - 355
     - 265
     - 354
     - 355

Before the change th_settle missed at three crossings (0.454 mV at ff_hot_lowv, 1.471 mV at
ff_hot_high_rc and 1.927 mV at ff_lowv_high_rc). The 8 uA hold current mends them, and the project's
row th_settle_900mvpp_lowv keeps the low-supply case at every corner.

R9 Drawn DAC, extracted
-----------------------

``layout/khuphase_dac.tcl`` draws the array with the kit's device generators (``make layout``). The 40
units sit on one pitch (7.5 um by 6.2 um) in eight columns of five, in the column order P N N P P N N P,
inside a ring of dummy units on VSS. Every group of each side has its centroid at the array centre in
y, and within 0.17 pitch in x (groups A and B, the same way on both sides). Top plates run on met4 over
their own columns to met3 buses with a VSS line between TOPP and TOPN. Bottom plates are joined per
group by met1 tracks and met3 buses to one row of transmission-gate switches along the south edge. The
cell is 76.2 um by 77.7 um.

``signoff run signoff/khuphase_dac.toml`` on a clean clone gave no DRC error in KLayout or Magic, an
LVS match (102 devices, 40 ports), khuphase_dac.area_um2 = 5920.7 and khuphase_dac.wiring_fF = 569.1.
TOPP and TOPN each carry 83.8 fF of wiring capacitance (29.1 fF to VSS, 1.0 fF between them, and about
2.68 fF a unit to their own bottom plates). ``dac_ratio`` drives the array's switch gates from the
testbench and holds each reference level for a whole cycle:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - alpha
     - 0.859
     - 0.864
     - 0.853
   * - k at +0.7, +0.4, +0.2
     - 0.70001, 0.39999, 0.19998
     - 0.70001, 0.40013, 0.20025
     - 0.70001, 0.39999, 0.19998
   * - threshold_shift_deg (negative ratios)
     - 0.0010 (0.0010)
     - 0.0135 (0.0151)
     - 0.0014 (0.0013)
   * - top_offset_mv
     - 0.0053
     - 0.0057
     - 0.0062

Read 41.7 ns after each reference change, as a strobe reads it, the extracted array gave 0.312 degrees
at ss_cold (0.16 degrees on the schematic). That is settling of the 10 kOhm sources into the bottom
plates and their wiring, not a ratio error, and it is larger than the plan's 0.1-degree settling
budget. The failure note on the DAC's settling at ss_cold gives the runs behind it. The decode rows
judge its effect on the extracted array.

R10 CI run time
---------------

CI prints the wall time and the CPU seconds (user and system, children included, from GNU time) of
each sign-off run. The CI run of 2026-12-22 on a clean clone of commit a052f1d, on the 8-core build
machine, took 1933 s in all.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall (s)
     - CPU (s)
   * - signoff run signoff/khuphase_dac.toml
     - 27
     - 81
   * - signoff run signoff/khuphase.toml
     - 1874
     - 13752

In the converter's run the whole-circuit benches took most of the time: convert (13 runs, 5726 s
summed over runs), decode_0 to decode_3 (12 runs, 4402 s), decode_900mvpp (3 runs, 1436 s), power
(502 s) and wake (461 s), beside the agreement bisection (three runs of three processes, 1000 s of
wall time summed). With eight runs at a time each whole-circuit run took about 440 s, twice its time
alone (R5). On a 2-core machine the same work needs about 13752 / 2 s of wall time at this load, and
less where two runs share a machine without the contention of eight, so the run is expected near one
hour, inside the 2-hour limit of CI but past its 30-minute aim. Each of these runs serves a locked
row or one of the project's rows.

R11 Model at every corner
-------------------------

``make model-plots`` ran ``signoff sim signoff/khuphase.toml model --out build/signoff/plots.model`` on
2026-12-23, the model bench at tt, ss_cold and ff_hot, and drew the datasheet's curves from it. At each
corner the bench runs ``dac_ratio`` on the extracted DAC, ``th_held`` (the held pair differences at F4
and F5 at 300, 600 and 900 mVpp), ``comp_offset`` nominal and in ten fixed-seed mismatch samples, and
``comp_noise``, on the schematic netlists of the other cells. The model then converts 2048-point
records of the phase tone for ten fixed draws of the four comparator offsets, each with its own noise
seed, and a slow ramp of two turns in 8192 conversions with the systematic offset alone. SNDR figures
are those of the worst draw. Wall time was about 85 s a corner with four processes at a time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - sndr_db, 600 mVpp, 62.01 kHz
     - 30.689
     - 30.708
     - 30.700
   * - sndr_span_db, 300 to 900 mVpp
     - 0.721
     - 0.692
     - 0.699
   * - sndr_span_wide_db, 200 to 900 mVpp
     - 1.428
     - 1.393
     - 1.381
   * - SNDR at 200, 300, 900 mVpp (dB)
     - 29.261, 29.968, 30.826
     - 29.315, 30.016, 30.831
     - 29.318, 30.001, 30.829
   * - erbw_khz (the sweep ends at 449.7 kHz)
     - 449.7
     - 449.7
     - 449.7
   * - dnl_max_lsb, inl_max_lsb
     - 0.1797, 0.1172
     - 0.1797, 0.1172
     - 0.1758, 0.1133
   * - held gain at F4 and F5, 300 mV input
     - 0.90178, 0.90136
     - 0.89813, 0.89792
     - 0.90545, 0.90491
   * - alpha
     - 0.8589
     - 0.8638
     - 0.8533
   * - comparator offset, nominal and sigma of ten samples (mV)
     - 0.021, 3.07
     - 0.012, 3.04
     - 0.029, 3.02
   * - comparator noise (mVrms)
     - 0.318
     - 0.283
     - 0.347

SNDR stays within 0.06 dB from 62 to 450 kHz at every corner, so the ERBW figure is the end of the
sweep. The model holds the input as it is at the sampling edge and has no term for the track-mode
bandwidth of the input switch and hold capacitor (R1 shows 14.1 mV of tracking error on a 281 kHz
tone at ss_cold), so its ERBW is an upper bound. The DNL comes mostly from the in-octant thresholds
at atan 0.2, 0.4 and 0.7, which alone give 0.172 LSB (the test ramp with those edges in
tests/linearity.test).

R12 Agreement of model and transistors
--------------------------------------

``signoff sim signoff/khuphase.toml agreement --corner tt`` on 2026-12-23. The transistor bisection
runs the reduced deck on the extracted DAC in three processes while the bench runs ``dac_ratio``,
``th_held`` and the nominal ``comp_offset`` and bisects the model with the deck's stimulus
(``model/khuphase_threshold_tb.sv``, systematic offsets, no noise). Both bisections take eight steps
in a window of 8 degrees.

.. list-table::
   :header-rows: 1

   * - Threshold
     - transistors (deg)
     - model (deg)
   * - k = 0.2
     - 11.263
     - 11.294
   * - k = 0.4
     - 21.786
     - 21.786
   * - k = 0.7
     - 34.976
     - 35.008

threshold_err_deg = 0.0312, with 117.5 s of wall time for the whole bench.

R13 Logic bench, reset test and planted faults
----------------------------------------------

``tclsh benches/logic.tcl`` on 2026-12-23 ran the control around the model in Icarus with
``model/khuphase_tt.params`` (written by ``make model-params``), offset draw 1 and noise seed 11: 1606
conversions at random phases and at amplitudes from 200 to 900 mVpp, between 111 PD pulses of 1 to 30
cycles. It printed failures = 0, checked = 1280, banded = 326, sequence_errors = 0 and
reset_unknowns = 0 in 3.9 s. Narrowing the band to 0.6 of its width gave failures at draws 1 and 9,
and offset draws 1 to 10 and noise seeds 1 to 8 at draw 1 all gave none.

The planted faults were each applied to a copy of the project and run by hand:

.. list-table::
   :header-rows: 1

   * - Fault
     - Bench and corner
     - Figure
   * - ctrl_odd_octant_sign
     - logic
     - failures = 303
   * - ctrl_register_without_reset
     - logic
     - reset_unknowns = 5 (the bits of D)
   * - comp_load_width_length_swapped
     - comp_offset at tt, ten samples
     - every sample trips at -16.65 mV, sigma 0.0002 mV
   * - comp_load_width_length_swapped
     - model at tt
     - sndr_span_db = 3.269, sndr_db = 28.058, sndr_span_wide_db = 24.689

With the latch loads' W and L swapped, the comparator row on the offset sigma still passes, since
every sample shifts alike. The model takes the shift as the systematic offset of all four comparators,
and its span row fails.

R14 Control through the OpenROAD flow
-------------------------------------

``tclsh flow/run.tcl`` on 2026-12-23 ran the stock OpenROAD-flow-scripts on ``rtl/khuphase_ctrl.sv``
(sky130_fd_sc_hd, 12 MHz, slow corner ss at -40 C and 1.60 V, fast corner ff at -40 C and 1.95 V, 5 %
derate, hold margin 0.1 ns) to a routed GDS, then timed ``6_final.odb`` with the flow's own extracted
parasitics at both corners and took power at tt with the activity of 300 continuous conversions. The
flow took 2 min 15 s with two threads.

.. list-table::
   :header-rows: 1

   * - Figure
     - gated registers
     - no clock gate
   * - setup slack, slow and fast (ns)
     - 3.908, 5.891
     - 2.457, 5.540
   * - hold slack, slow and fast (ns)
     - 0.323, 0.135
     - 0.345, 0.116
   * - strobe gates, worst setup or hold slack (ns)
     - 0.323
     - 0.359
   * - violations after detailed routing
     - 0
     - 0
   * - cells, area (um2)
     - 237, 2537.4
     - 220, 2324.7
   * - logic power at tt (uW)
     - 11.52
     - 31.57

The column without a clock gate is the first flow of the same RTL before its search registers took
the kit's clock-gate cell (failure note on the clock power of the routed control).

R15 CI run time with the model, the logic and the flow
------------------------------------------------------

The CI run of 2026-12-23 on a clean clone of commit 969b964, on the 8-core build machine, took 2173 s
in all. Both configurations ended SIGNOFF PASS with an empty pending list.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall (s)
     - CPU (s)
   * - signoff run signoff/khuphase_dac.toml
     - 23
     - 66
   * - signoff run signoff/khuphase.toml
     - 2119
     - 15651

Beside R10 the converter's run gained the model bench at three corners, the model's bisection in
the agreement bench, the logic bench, the flow (about 2.5 min of wall time on two threads) and the
faults on the model and the control (198 s for the four faults). Against R10 it took 1899 CPU s
more. By the reckoning of R10, a 2-core machine needs about 15651 / 2 s at this load and less
without the contention of eight runs, so the run is expected near 65 to 70 minutes, inside the
2-hour limit of CI and past its 30-minute aim.

The planted faults read: ctrl_odd_octant_sign 303 failures, ctrl_register_without_reset 5 unknown
outputs, comp_pair_finger_width 5.709 mV of offset sigma, and comp_load_width_length_swapped
sndr_span_db from 1.268 to 3.269 dB over the three corners, outside the limit at two of them.

R16 Solver and print step, old decks against new
------------------------------------------------

The decks of commit 85a7b22 (Sparse solver, 2 ns print step in the whole-converter decks) were run
beside the same decks with ``.options klu`` in every transient deck and a 10 ns print step in
convert, wake, decode and power, on the schematic netlists of commit c658a7f (the DAC array
extracted), at each corner, on 2026-12-23. The old decks ran twice, at their own tolerance and at
the other one (reltol 1e-3 where a deck sets none, 1e-4 where it sets 1e-4, th_held and th_sample),
and the difference of those two runs is the old deck's own scatter. Each tolerance below lies above
that scatter.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Old
     - Old, other reltol
     - New
     - Tolerance
   * - th_settle settle_err_mv
     - tt / ss_cold / ff_hot
     - 0.0963 / 0.0437 / 0.1769
     - 0.0957 / 0.0431 / 0.1766
     - 0.0963 / 0.0438 / 0.1769
     - 0.001
   * - th_sample sample_err_900_mv
     - tt / ss_cold / ff_hot
     - 0.0275 / 0.0114 / 0.0447
     - 0.0142 / 0.0061 / 0.0267
     - 0.0275 / 0.0144 / 0.0447
     - 0.02
   * - dac_drive bbm_gap_ns
     - tt / ss_cold / ff_hot
     - 0.750 / 1.300 / 0.500
     - 0.743 / 1.308 / 0.501
     - 0.750 / 1.300 / 0.500
     - 0.01
   * - agreement, comparator input at the strobe of each trial (mV), largest difference over the 30
       trials that both runs made
     - tt / ss_cold / ff_hot
     -
     - 0.086 / 0.061 / 0.158
     - 0.000 / 0.000 / 0.000
     - 0.2
   * - agreement threshold_err_deg
     - tt / ss_cold / ff_hot
     - 0.0312 / 0.0625 / 0.0000
     - 0.0625 / 0.0625 / 0.0625
     - 0.0312 / 0.0625 / 0.0000
     - one bisection step (0.0312)

The agreement deck keeps its 1 ns step, so KLU alone separates its old and new runs, and the strobe
inputs agree to the last printed digit. The comparator offset found by bisection has no old deck, as
the bisection bench is new; its solver check is under R17.

With the new decks every decode run read its eight codes at every corner, as the old ones did
(CI of fd0941a), and printed its smallest comparator input at a strobe:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - decode_0 margin_mv
     - 22.260
     - 22.493
     - 21.972
   * - decode_1 margin_mv
     - 22.268
     - 22.453
     - 21.960
   * - decode_2 margin_mv
     - 22.251
     - 22.459
     - 21.947
   * - decode_3 margin_mv
     - 22.294
     - 22.482
     - 21.974
   * - decode_900mvpp margin_mv
     - 33.159
     - 33.176
     - 32.806

convert read its eight codes and wake its two at each corner. One whole-converter run took 51 to
58 CPU s with the new decks (decode_0 at tt: 58.0 s; convert at tt: 55.8 s; wake: 20 to 23 s). A
decode_0 run at tt with a 20 ns print step took 54.7 s and read a margin of 22.27 mV, so the step
was left at 10 ns.

R17 CPU of the old and the new sign-off, and the bisection's solver check
-------------------------------------------------------------------------

The sign-offs ran as ``.ci/run`` on clean clones with an empty HOME on the 8-core build machine in
the session of 2026-12-23, the old one while three layout helpers and the runs of R16 shared the
machine. GNU time gave the CPU seconds of each
``signoff run``, children included.

.. list-table::
   :header-rows: 1

   * - Sign-off
     - Configurations
     - Wall of CI (s)
     - CPU (s)
   * - commit fd0941a
     - khuphase_dac 45.1, khuphase 5791.3
     - 980
     - 5836.4
   * - commit 3a04205
     - khuphase_bias 20.4, khuphase_comp 249.2, khuphase_dac 37.2, khuphase_dac_drive 106.8,
       khuphase_th 21.7, khuphase 4888.1
     - 882
     - 5323.4
   * - commit 0223002
     - khuphase_bias 15.1, khuphase_comp 233.5, khuphase_dac 67.8, khuphase_dac_drive 98.0,
       khuphase_th 19.1, khuphase 4300.3
     - 718
     - 4733.8

The run of 3a04205 still carried the fault comp_pair_finger_width (30 comparator samples again) and
shared the machine with the helpers' runs; the run of 0223002 had the DAC group fault in place of it
and ran alone on the machine. The new sign-off takes 81 % of the old one's CPU time,
against the aim of 40 %. KLU and the 10 ns
print step cut one convert run at tt from 105.7 to 55.8 CPU s on the schematic cells (old deck run
alone in the same session; new deck in R16), and the extracted cells put a whole-converter run back
up to about 72 s, because their wiring capacitance couples nets that were apart. The 32 whole-converter runs that the locked rows need (convert at three corners and in
ten samples, wake, four decode benches and decode_900mvpp at three corners, power) take about
2300 CPU s, which is 39 % of the old sign-off alone. The rest is the model at three corners (about
900 s with its block decks, which gained the held path's samples), the agreement bench (about
650 s), comp_offset in 30 samples (about 260 s), the flow and the logic bench, and the five cell
configurations (435 s). Three attempts are on record: KLU with the 10 ns step (R16); a 20 ns step,
which cut decode_0 by 6 % only and was not kept; and the lag bench sampling in the first conversion
(a third of its first form's time) with the latch-load fault moved from a model run at three corners
to the comparator's own row. Reaching 40 % would take away runs that locked rows need, so the aim
stays open in the pending list with these figures.

The bisected trip point of comp_trip was run on the first drawn comparator (commit 67c6dfc) with
KLU, with the Sparse solver, and with the Sparse solver at reltol 1e-4:

.. list-table::
   :header-rows: 1

   * - Corner
     - KLU, offset (mV)
     - Sparse, offset (mV)
     - Sparse at 1e-4, offset (mV)
   * - tt
     - -0.0244
     - -0.0244
     - -0.0293
   * - ss_cold
     - -0.0195
     - -0.0195
     - -0.0195
   * - ff_hot
     - -0.0391
     - -0.0391
     - -0.0391

KLU and Sparse give the same trip points to the last bisection step, and the tolerance scatter is
one step of about 5 uV in the mean of the two trip points, under the bench's 10 uV resolution.

R18 Drawn core: cells, power-down current and the crossing corners
------------------------------------------------------------------

Each drawn cell passes Magic's full rules and the kit's KLayout deck with no error and matches its
schematic in LVS (signoff run of each cell's configuration in the CI run of commit 3a04205). On the
extracted cells, in runs of ``signoff sim signoff/CELL.toml BENCH``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted, tt / ss_cold / ff_hot
   * - comp_trip trip point from below and from above (mV)
     - 0.005 / -0.005 at tt
     - 0.083 / -0.151, 0.151 / -0.200, 0.093 / -0.181
   * - comp_trip systematic_mv
     - 0 at tt
     - 0.034 / 0.024 / 0.044
   * - comp_noise noise_mvrms
     - 0.318 / 0.282 / 0.348 (CI run of fd0941a)
     - 0.252 / 0.221 / 0.277
   * - th_offset pair_offset_mv
     - 0 at tt
     - 0.006 / 0.006 / 0.008
   * - th_track gain
     - 0.9018 at tt
     - 0.9017 / 0.8975 / 0.9047
   * - bias_wake bias_err_pct
     - 0.0048 at tt, comparators as full schematics
     - 0.000015 / 0.000043 / 0.000017
   * - dac_drive bbm_gap_ns
     - 0.745 / 1.30 / 0.488
     - 1.05 / 1.85 / 0.70
   * - dac_drive drive_energy_pj
     - 5.37 / 4.04 / 7.16
     - 9.26 / 7.20 / 11.92

The comparator's tail carries 2.79 uA at tt on the extracted cells (a DC run of the extracted
comparator and bias), against 2.21 uA on the schematics and 1.68 uA on the first drawing with one
12 um tail finger. The drive uses about half as much energy again when drawn, from its 324.9 fF of
wiring, which is part of the power row's rise from 43.00 to 46.28 uW.

With PD held high (``pd_current``, extracted cells, commit 3a04205):

.. list-table::
   :header-rows: 1

   * - Corner
     - idd_pd_na
     - pd_power_nw
   * - tt
     - 8.31
     - 17.3
   * - ss_cold
     - 4.53
     - 9.9
   * - ff_hot
     - 645.3
     - 1279.8

At ff_hot the leakage of the LVT followers, pairs and the VCM diode at 85 C sets the figure.

``make crossings`` ran each block's shortest bench on the extracted cells at the five crossing
corners of R7 (commit 3a04205 with the comparator's tail in 2 um fingers):

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_cold_nominal_rc
     - ss_cold_low_rc
     - ff_hot_lowv
     - ff_hot_high_rc
     - ff_lowv_high_rc
   * - comp_cm, four decisions right, slowest delay (ns)
     - 4, 31.70
     - 4, 31.60
     - 4, 30.47
     - 4, 25.56
     - 4, 30.72
   * - comp_noise noise_mvrms
     - 0.221
     - 0.221
     - 0.281
     - 0.277
     - 0.281
   * - th_track out_min_v / out_max_v
     - 0.364 / 0.814
     - 0.363 / 0.814
     - 0.493 / 0.951
     - 0.491 / 0.951
     - 0.492 / 0.949
   * - th_settle settle_err_mv
     - 0.067
     - 0.084
     - 0.189
     - 0.096
     - 0.186
   * - th_sample sample_err_900_mv
     - 0.026
     - 0.011
     - 0.032
     - 0.038
     - 0.042
   * - dac_ratio threshold_shift_deg
     - 0.0060
     - 0.0019
     - 0.0014
     - 0.0011
     - 0.0012
   * - dac_drive bbm_gap_ns
     - 1.85
     - 1.85
     - 1.20
     - 0.70
     - 1.20
   * - wake codes_right
     - 2
     - 2
     - 2
     - 2
     - 2

Every figure meets its row. The comparator and its SR latch now take up to 31.7 ns at the slow and
cold crossings, against 25.1 ns on the schematic (R7) and the plan's 25 ns, inside the 41.7 ns half
cycle. The extracted latch nodes carry 18.1 fF each against the schematic's 6 fF estimate.

R19 Diffusion stress of the drawn cells
---------------------------------------

From commit 003470c on, ``make layout`` writes the drawn sa, sb and sd of every MOS finger into the
netlist that Magic extracts, and every configuration signs off on it. The first runs with stress were
on the layouts as they stood, and the same benches ran again after each redraw (``signoff sim
signoff/CELL.toml BENCH --corner CORNER``; comp_cm at the crossing corners of ``make crossings``).

.. list-table::
   :header-rows: 1

   * - Figure
     - As drawn before, tt / ss_cold / ff_hot
     - Redrawn, tt / ss_cold / ff_hot
   * - th_offset pair_offset_signed_mv
     - -3.065 / -3.050 / -3.080
     - -0.0015 / -0.0191 / 0.0067
   * - comp_tail tail current (uA)
     - 2.41 / 2.19 / 2.56
     - 3.04 / 2.93 / 3.12
   * - comp_tail tail_ratio_err_pct
     - 24.6 / 30.0 / 21.7
     - 0.45 / 1.27 / 0.40
   * - comp_trip systematic_mv
     - 0.029 / 0.024 / 0.039
     - 0.029 / 0.024 / 0.044

The held-pair offset of the followers' old finger order was -3.100 mV at the fourth corner of the
track-and-hold's configuration (ff, 85 C, 1.62 V, high passives). With the tail in islands like its
reference but its enable switch still between VDD and the tail's source, the tail's error read
7.5 / 10.8 / 6.1 %, because the switch's drop came off the tail's gate-source voltage. The bias cell's
VBP reference sits 9 % above MN1's input current at tt after the redraw (6.2 % on the schematic,
which has no stress), from the unlike drain voltages of MN1 and MN3.

The comparator's slowest decision at the crossing corners (comp_cm, 2 mV at the input):

.. list-table::
   :header-rows: 1

   * - Corner
     - Without stress (R18)
     - With stress, as drawn before
     - With stress, redrawn
   * - ss_cold_nominal_rc
     - 31.70
     - 32.74
     - 28.83
   * - ss_cold_low_rc
     - 31.60
     - 32.64
     - 28.74
   * - ff_hot_lowv
     - 30.47
     - 30.77
     - 29.41
   * - ff_hot_high_rc
     - 25.56
     - 24.97
     - 24.28
   * - ff_lowv_high_rc
     - 30.72
     - 31.03
     - 29.67

Every decision was right in every run. With the followers' old finger order and stress, the model at
tt (``signoff sim signoff/khuphase.toml model --corner tt``, which still folded the held offset into the
gain) read 30.543 dB.

R20 Solver tolerance of the whole-converter decks, and the shorter bisections
----------------------------------------------------------------------------

Each whole-converter deck was run at tt, ss_cold and ff_hot with ``.options klu`` alone (reltol
1e-3, the deck as it stood), with reltol 1e-4 (the reference that gives the old deck's own scatter)
and with reltol 2e-3, on one netlist of commit da1d1f1 (``signoff sim`` with ``--samples 0``, one run
a deck and corner). The tolerance of each figure is twice the largest scatter of the old deck
against the reference over the corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1e-3, tt / ss_cold / ff_hot
     - 1e-4
     - 2e-3
     - Tolerance
   * - convert codes_right
     - 8 / 8 / 8
     - 8 / 8 / 8
     - 8 / 8 / 8
     - equal
   * - convert held_i_mv
     - 211.25 / 210.75 / 211.72
     - 211.21 / 210.78 / 211.67
     - 211.34 / 210.74 / 211.69
     - 0.10
   * - convert held_q_mv
     - 168.94 / 167.62 / 169.90
     - 168.85 / 167.59 / 169.89
     - 168.87 / 167.62 / 169.87
     - 0.18
   * - decode_0 codes_right
     - 8 / 8 / 8
     - 8 / 8 / 8
     - 8 / 8 / 8
     - equal
   * - decode_0 margin_mv
     - 22.118 / 22.337 / 21.775
     - 22.077 / 22.314 / 21.748
     - 22.184 / 22.334 / 21.822
     - 0.082
   * - wake codes_right
     - 2 / 2 / 2
     - 2 / 2 / 2
     - 2 / 2 / 2
     - equal
   * - convert CPU (s)
     - 73.1 / 72.5 / 70.5
     - 121.1 / 126.1 / 126.1
     - 57.6 / 59.6 / 58.3
     -
   * - decode_0 CPU (s)
     - 66.6 / 67.9 / 69.8
     - 117.2 / 118.2 / 116.8
     - 57.4 / 56.9 / 59.2
     -
   * - wake CPU (s)
     - 28.7 / 31.2 / 25.8
     - 50.2 / 49.9 / 41.7
     - 23.2 / 25.6 / 27.9
     -

Every figure of convert, decode and wake at 2e-3 lies within its tolerance, so those decks take
reltol 2e-3. The power deck (tt alone) read 49.026, 49.048 and 49.037 uW, but its track-and-hold
share moved 0.014 uW at 2e-3 against a scatter of 0.004 uW (30.933, 30.937 and 30.947 uW), so the
power deck keeps the default tolerance.

``comp_trip`` now reads its decision two cycles after the prior one, where it waited four. On the
extracted comparator of the same commit (``signoff sim signoff/khuphase_comp.toml comp_trip``) the
bisected offset read -0.0293 / -0.0244 / -0.0391 mV with four cycles and -0.0342 / -0.0244 / -0.0391
mV with two, within one 4.9 uV step of the bisection, in 24.0 / 23.5 / 23.6 CPU s against 29.9 /
29.3 / 29.2. The trip point from below moves with the shorter recovery (0.103 to 0.093 mV at tt,
0.288 to 0.249 mV at ss_cold), so the hysteresis it prints is that of a decision two cycles after the
last.

The agreement bench searches each threshold within 2 degrees of its ideal phase, where it searched 4
degrees in eight halvings. On transistors the comparator input at the strobe of the two window ends
gives a linear estimate of the crossing, and two trials 1/16 degree either side of it confirm the
threshold, so a threshold takes four runs of the reduced deck in place of ten; bisection takes over
from the bracket found where the two trials do not confirm it. The model is bisected five times in the
same window. Both end within 1/16 degree of their thresholds. At tt on commit 8b7157d (comparator
tail redrawn) the transistors gave 11.272, 21.737 and 34.967 degrees and the model 11.372, 21.864
and 35.054 degrees, a largest difference of 0.127 degree, in 123 CPU s for the bench, where five
halvings took 179 CPU s on commit da1d1f1 (transistors and model both at 11.372, 21.864 and 35.054
degrees).

R21 CI CPU against the CI of ec76de3, and the drive at the crossings
---------------------------------------------------------------------

The CI runs were made on clean clones with an empty HOME on the 8-core build machine on 2026-12-23:
ec76de3 first (a single layout build ran beside it), 82f059f, 4317c46 (documents only, the same
figures) and ec76de3 again, the last three with nothing else running. The table gives the first two.
The other two took 4373.1 CPU s (4317c46: khuphase 3713.8) and 5708.1 CPU s (ec76de3: khuphase
5241.0), so the same code varies by about 12 % from run to run, and the design takes 76 % and 77 % of
ec76de3's CPU in the two pairs nearest in time.

.. list-table::
   :header-rows: 1

   * - Configuration
     - ec76de3, CPU s
     - 82f059f, CPU s
   * - khuphase_bias
     - 15.0
     - 16.7
   * - khuphase_comp
     - 217.9
     - 195.1
   * - khuphase_dac
     - 65.5
     - 77.2
   * - khuphase_dac_drive
     - 97.1
     - 69.8
   * - khuphase_th
     - 21.7
     - 215.1
   * - khuphase
     - 4686.9
     - 3315.3
   * - all
     - 5104.3
     - 3889.1 (76 %)
   * - CI in all, wall s
     - 762
     - 681

Every row, corner and fault of the stress work is counted in the second column: comp_tail_ratio,
the fourth corner of the track-and-hold's configuration with the settling and sampling rows moved
there, sndr_typical with its bench model_nominal, and the DAC group miscount's rerun against it. The
cuts, each measured on its own at tt on one core:

.. list-table::
   :header-rows: 1

   * - Change
     - Before, CPU s
     - After, CPU s
   * - reltol 2e-3 in convert, decode and wake (R20)
     - 73.1 (convert)
     - 57.6
   * - leaner DAC drive, 120 MOS devices in place of 248, convert at tt
     - 66.3
     - 58.6
   * - model bench: five held-path and five comparator samples a corner in place of ten each, and
       the tone sweep on draws 1 to 5
     - 298 (on 003470c, machine shared)
     - 177
   * - agreement: window ends give the transistor threshold, two trials confirm it (R20)
     - 179 (five halvings)
     - 123
   * - comp_trip: decision two cycles after the prior one (R20)
     - 29.9
     - 24.0

Tried and not kept: a 1 ns largest step in comp_offset, which saves two thirds of its time but moves
five of the 30 samples' offsets by one 0.833 mV step of its grid; a comp_trip window of 1 mV in place
of 10 mV, which saves 8 % but moves the trip points from both sides by up to 58 uV. What remains is
mostly what the locked rows need: 31 whole-converter runs and the power run (about 1,740 s), the
model at three corners (about 530 s), the 30-sample comparator offset run (about 270 s), the routed
flow (about 200 s) and the agreement bench (about 370 s), about 90 % of the converter's sign-off.
Below 65 % of ec76de3 the converter's sign-off would have to lose about 570 CPU s more.

The drive's dac_drive bench at the crossing corners of ``make crossings`` (``signoff sim`` on the
generated configuration, commit 82f059f's drive) gave a smallest gap of 1.1 ns at ss_cold_nominal_rc
and ss_cold_low_rc, 1.55 ns at ff_hot_lowv and ff_lowv_high_rc and 1.15 ns at ff_hot_high_rc. At tt
the gap is 1.65 ns where a cross bit rises, 3.8 ns where it falls, 5.85 ns where SMP falls at R5 and
1.25 ns where it rises, and at ss_cold 1.7, 6.6, 10.7 and 1.1 ns.

R22 A long power-down, and the VCM follower
-------------------------------------------

The decks decode_sleep and wake_sleep start with the supply steady and PD high at the operating
point, the state that a long power-down leaves, and read the first eight conversions after PD falls
(``signoff sim signoff/khuphase.toml BENCH --corner CORNER`` on the extracted cells; the crossing
corners through the configuration that ``make crossings`` writes). Three states of the bias cell
were run: that of commit 0d6ebeb (VCM from one LVT diode fed by 0.5 uA), a follower of one copy of
its replica (commit f28cb6f) and the follower of three copies (commit bc66d50).

.. list-table::
   :header-rows: 1

   * - Run
     - 0d6ebeb
     - one copy
     - three copies
   * - decode_sleep, codes right of eight, tt / ss_cold / ff_hot
     - 4 / 5 / 4
     - 8 / 8 / 8
     - 8 / 8 / 8
   * - decode_sleep margin_mv, tt / ss_cold / ff_hot
     - 22.14 / 22.05 / 21.70
     - 22.09 / 22.24 / 21.70
     - 22.08 / 22.22 / 21.71
   * - wake_sleep, codes right of eight, tt / ss_cold / ff_hot
     - 4 (7 15 19 2 9 18 27 4) at tt
     - 8 / 8 / 8
     - 8 / 8 / 8
   * - decode_sleep at ss_cold_nominal_rc, ff_hot_lowv, ss_cold_low_rc, ff_hot_high_rc
     -
     - 8 each
     - 8 each
   * - decode_sleep at ff_lowv_high_rc
     -
     - 6 (2 2 2 3 4 5 6 7)
     - 8
   * - wake at the five crossing corners
     -
     - 2 each
     - 2 each
   * - power (uW), tt
     - 53.98 (CI run of 82f059f)
     - 54.953
     - 56.915
   * - pd_current idd_pd_na, tt / ss_cold / ff_hot
     -
     - 23.8 / 4.4 / 1430.1
     - 19.5 / 4.5 / 1430.3

With the follower of three copies decode_sleep also read 8 of 8 at 300 mVpp (margin 11.06 mV) and
900 mVpp (33.13 mV) at tt, at ff with -40 C and 1.62 V (22.12 mV), and in two fixed-seed mismatch
samples at tt (``--samples 2``, 20.65 and 21.92 mV). The decks at 300 and 900 mVpp were copies of decode_sleep with their own
amplitude, and the corner ff, -40 C, 1.62 V was added in a configuration in ``build/`` for these
runs. bias_wake read at most 3e-5 % at the three corners, with VCM at 0.3916, 0.4706 and 0.3223 V.
With the bias cell of 0d6ebeb in the cells of f28cb6f, pd_current at ff_hot read 1443.8 nA, so the
follower adds no power-down current.
In the stress netlist of the drawn bias cell (``build/stress/khuphase_bias.spice``), each of the
three copies of MNA in MNF and of MN6 in MN11 has its four fingers at sa = 0.29, 1.58, 2.87 and
4.16 um (sb the remainder), the same set as its replica, so the follower and sink see their
replicas' diffusion stress.

Probes of the decode_sleep deck (VCM, the top plates and the held nodes saved; ngspice by hand on
the deck that signoff wrote, no mismatch). At tt on 0d6ebeb the held nodes sat at 1.285 V in
power-down and fell to 0.765 V when the sinks turned on at R0, and VCM read -0.259 V during the
first reset, then -0.083, 0.010, 0.104, 0.200, 0.294 and 0.360 V at 3, 4, 5, 6, 7 and 8 us. At
tt with three copies, VCM falls to 0.268 V during the first reset and stands at 0.339 V when it
opens, against 0.371 V at the later resets' opening and 0.381 V between resets. At ff_lowv_high_rc:

.. list-table::
   :header-rows: 1

   * - Bias cell
     - VCM at the first reset's opening (V)
     - at the later ones (V)
     - DAC_Q common mode at F6, conversions 1 / 2 / 8 (V)
     - codes
   * - one copy, drawn
     - 0.232
     - 0.285
     - 0.239 / 0.291 / 0.298
     - 2 2 2 3 4 5 6 7
   * - one copy and a 15 um MIM square on VG, netlist edited
     - 0.224
     - 0.283
     - 0.232 / 0.288 / 0.296
     - 2 2 2 3 4 5 6 7
   * - one copy and a second 1.25 pF on VCM, netlist edited
     - 0.228
     - 0.291
     - 0.236 / 0.294 / 0.304
     - 2 1 2 3 4 5 6 7
   * - two copies, netlist edited
     - 0.256
     - 0.289
     - 0.263 / 0.300 / 0.301
     - right
   * - three copies, netlist edited
     - 0.267
     - 0.292
     - 0.274 / 0.304 / 0.304
     - right
   * - four copies, netlist edited
     - 0.275
     - 0.295
     - 0.282 / 0.307 / 0.306
     - right
   * - three copies, drawn
     - 0.266
     - 0.291
     - 0.272 / 0.303 / 0.303
     - right

With one copy the comparator of DAC_Q kept its F5 decision at F6 of the first conversion with 73.7
mV at its input: 20 ns into the strobe its latch nodes stood at 0.701 and 0.552 V, where the same
input at 0.323 V of common mode in decode_0 (supply ramped) had them at 0.778 and 0.316 V. In the
second conversion 21.9 mV at 0.291 V failed alike, and 21.9 mV at 0.302 V in decode_0 resolved
late in the strobe. Found, not mended: at this corner the DAC comparators regenerate slowly at the
common mode that VCM sets (about 0.30 V at F6 in steady conversion), and the comparator's
decision-time row (comp_cm) is taken at 0.45 and 0.85 V only.

The CI runs of f28cb6f, bc66d50 and f785527 (documents and a rewrapped layout script after bc66d50,
the same figures) took 4360.8, 4635.2 and 4501.9 CPU s over their configurations (756, 795 and 780 s
in all), with the six runs of decode_sleep and startup_sleep (one decode_sleep run at tt took 62 CPU
s, ngspice by hand on the deck that signoff wrote). The CI of ec76de3, run on a clean clone on the
same machine after them in the same session, took 5718.2 CPU s (870 s in all; khuphase 5229.8), so
the three take 76 %, 81 % and 79 % of it, against the aim of 65 %. In both runs the figures that come from fixed-seed mismatch samples moved against the
CI run of 82f059f, while the nominal ones did not (comp_systematic 0.034 mV, sndr_typical 30.978 dB
in all three), which points to the samples' draws:

.. list-table::
   :header-rows: 1

   * - Figure, tt
     - 82f059f
     - f28cb6f
     - bc66d50
   * - comp_offset, sigma of 30 samples (mV)
     - 3.048
     - 3.257
     - 2.868
   * - largest held-pair offset of the model's five samples (mV)
     - 2.56
     - 3.97
     - 4.25
   * - sndr (dB)
     - 30.651
     - 30.840
     - 30.601
   * - sndr_range (dB)
     - 0.949
     - 0.263
     - 0.814

How the bias cell's new devices moved the draws of the other cells was not traced.

R23 The reference at its documented current, and the bias cell's cascode gate
-----------------------------------------------------------------------------

The fixture took the reference as 1 uA with 10 MOhm from IBIAS to ground, and the block decks that
feed their own bias cell took it with 10 MOhm to ground or to VDD, so the whole-converter decks ran
at 0.935 uA into the pin and the decks with the resistor to VDD at 1.115 uA. Every deck now feeds an
ideal 1 uA source into IBIAS (commit 6e3c543). The power deck (``signoff sim
signoff/khuphase.toml power --corner tt``, extracted cells) then read:

.. list-table::
   :header-rows: 1

   * - Bias cell
     - power (uW)
     - bias cell and pin
     - track-and-holds
     - comparators
     - DACs and drives
     - with the routed logic's 11.52 uW
   * - as in commit 00355db
     - 59.891
     - 9.687
     - 37.860
     - 9.631
     - 2.713
     - 71.41
   * - cascode gate on VG, its own branch removed (commit 1ab896a)
     - 57.688
     - 8.474
     - 37.061
     - 9.437
     - 2.716
     - 69.21
   * - the same and three copies of MC2 on VBP, netlist edited
     - 57.333
     - 8.468
     - 36.768
     - 9.382
     - 2.716
     -
   * - the same and three copies of MC2 on VBP and of MC1 on VBN, netlist edited
     - 56.870
     - 8.462
     - 36.304
     - 9.386
     - 2.718
     -
   * - the same and three copies of MC1 on VBN alone, netlist edited
     - 57.233
     - 8.468
     - 36.617
     - 9.434
     - 2.713
     -
   * - the same and three copies of MC2 and of MC1, drawn
     - 56.834
     - 8.462
     - 36.280
     - 9.381
     - 2.711
     -
   * - the same and three copies of MC1 alone, drawn
     - 57.229
     - 8.468
     - 36.613
     - 9.430
     - 2.718
     -

In commit 1ab896a the cascode MN2 takes its gate from VG, and MP3, the weak diode MN5 and its
clamp MN9 are gone; MP3's finger stays as a dummy beside MP4. Operating points of the extracted
bias cell alone with 1 uA into IBIAS (ngspice by hand, no corner passives):

.. list-table::
   :header-rows: 1

   * - Node (V)
     - tt, 1.8 V, 27 C
     - ss, 1.62 V, -40 C
     - ff, 1.98 V, 85 C
   * - IBIAS
     - 0.651
     - 0.727
     - 0.582
   * - CASC (MN1's drain)
     - 0.262
     - 0.350
     - 0.183
   * - VG
     - 0.955
     - 1.128
     - 0.801
   * - VCM
     - 0.384
     - 0.459
     - 0.318
   * - supply current (uA)
     - 4.33
     - 4.08
     - 4.53

The old cascode gate stood 0.837 V at tt on the extracted cell of 00355db and 0.922 and 0.815 V at
ss and ff on its schematic, with MN1's drain at 0.165 V at tt. The twelve fingers of the follower
carry 1.69 uA at tt (1.74 uA in the cell of 00355db). On top of this change, MP1 and MN3 at half
width with dummies in their place (VBP from 0.5 uA, netlist edited) read 58.919 uW (bias cell 7.540,
track-and-holds 38.577, comparators 10.088): the track-and-holds' and comparators' shares rose by
1.52 and 0.65 uW over those of 1ab896a, so it was not drawn.

In the stress netlist of the drawn bias cell of 1ab896a (``build/stress/khuphase_bias.spice``), every
finger of MN1, MN3, MP1, MP2, MP4 and the dummy beside MP4 has sa and sb of 0.29 and 2.58 um (one
open end, one shared strip), so MP4 and the dummy see the stress of the reference's fingers.

The decoupling variants were left out. With three copies of MC2 and of MC1 drawn, decode_sleep at
the crossing ff, 85 C, 1.62 V with high passives read 0 2 2 3 3 6 6 7 (5 of 8, margin 22.12 mV);
with the copies of MC1 alone it read 8, and so it does with one copy of each. Why the stiffer VBP
cost those codes was not traced. With the three copies of MC1 alone, th_settle_900mvpp read 0.580 mV
at ss_cold and 1.039 mV at ff_hot (1.030 at 1.62 V), settling in 67 and 99 ns, against 0.055 and
0.260 mV with one copy (``signoff sim signoff/khuphase_th.toml th_settle``). With the copies of both,
decode_sleep read 8 at tt, ss_cold and ff_hot, wake_sleep 2 at tt and decode_margin 21.69 mV at
ff_hot; with those of MC1 alone, th_sample_900mvpp read 0.086 mV at ss_cold, th_pair_offset 0.0006
mV and comp_tail_ratio 0.46 % at tt, th_track ran at ss_cold and wake_sleep read 2 at ss_cold and
ff_hot. Those benches ran on 1ab896a only in its CI.

Run on the cells of 1ab896a, one bench one corner: decode_sleep at ff_lowv_high_rc,
ss_cold_nominal_rc, ff_hot_lowv, ss_cold_low_rc and ff_hot_high_rc (8 each, through the
configuration that ``make crossings`` writes); wake at the same five corners (2 each); wake_sleep at
tt, ss_cold and ff_hot (2 each); th_settle at tt, ss_cold and ff_hot; pd_current at tt, ss_cold and
ff_hot, which reads 19.5, 4.45 and 1430.3 nA (PD high from the start of the supply ramp, current
averaged 2 to 4 us after it). Not run: the rest of ``make crossings``.

CI on clean clones with an empty HOME, one after the other on 2026-12-24: commit 1ab896a took 1025 s
and 5902.9 CPU s over its configurations (khuphase 5006.8), every one SIGNOFF PASS with
total_power_uw at 69.208 uW; commit ec76de3 took 1163 s and 7596.7 CPU s. The first takes 78 % of
the second, against 81 % and 79 % for bc66d50 and f785527 in R22. The same commit ec76de3 took
5718.2 CPU s in the session of R22, so CPU seconds differ by about a third between sessions on this
machine, and only pairs from one session are compared.
