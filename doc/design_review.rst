Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand. Each finding below
has its failing case, its severity, the fix now in the design, and the run or test that covers it. Runs
named "recorded run" are in Recorded runs, under the section of the same number. CI runs every row of
the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 track-and-hold switch has no overdrive at ss_cold with the low pin at 1.05 V, and an
       NMOS half adds nothing, so the hold node cannot track.
     - serious
     - The input switch is a pfet_01v8_lvt alone (W=10 L=0.35), n-well at VDD, 1.8 kOhm at 0.975 V and
       ss_cold.
     - th_track at ss_cold, 900 mVpp (recorded run R1); function_corners at ss_cold in CI.
   * - R2
     - A pfet_01v8 comparator pair at 0.5 V input common mode leaves no tail headroom at ss_cold, so the
       latch never resolves.
     - serious
     - pfet_01v8_lvt pair, simple mirror tail with its enable, VCM 0.47 V at ss_cold from an LVT diode.
     - comp_cm at ss_cold, 0.45 and 0.85 V common mode (recorded run R2); comp_offset, comp_noise and
       function_corners in CI.
   * - R3
     - With 9 fF units the LVT pair's input capacitance pulls alpha to 0.64, and the worst decision at
       600 mVpp falls to 2.4 sigma.
     - serious
     - The DAC unit is a 4.3 um cap_mim_m3_1 square (39.6 fF), sized against the comparator's input
       capacitance, for alpha 0.86 to 0.87.
     - dac_ratio (alpha and k, recorded run R3), comp_offset with 30 samples (recorded run R3, and the
       comp_offset row in CI), function_mismatch in CI.
   * - R4
     - Bisection of the three thresholds on the whole converter needs about 21 fresh runs a corner, past
       the time of one CI run.
     - serious
     - The agreement bench bisects on a reduced deck (both track-and-holds, bias, DAC_Q, its comparator,
       control lines from the bench through the cells' own inverters), three thresholds in parallel
       processes, ten runs each.
     - agreement in CI, and its printed bisection_seconds (recorded run R4).
   * - R5
     - About 450 whole-circuit conversions at 60 s each would take 75 minutes on 8 cores.
     - serious
     - Reduced agreement deck, faults aimed at short benches, and a budget of 20 s a conversion at
       ss_cold.
     - Convert run times at tt and ss_cold, and the duration of the CI run (recorded run R5).
   * - R6
     - At R6, ss_cold and 900 mVpp a follower sinks about 100 fC through 2.5 uA and is 13 mV off at
       the strobe.
     - minor
     - The follower sink is gated by the cell. The settling run showed that 5 uA with the planned
       follower still missed 0.4 mV in 35 ns, so the sink is 1 uA while tracking and 6 uA from R4 to
       R8 (the same average) with a W=40 L=0.5 follower and a 0.81 pF hold capacitor. V1 and the crossings later
       raised the sinks to 2 uA and 8 uA.
     - th_settle at every corner, 900 mVpp (the th_settle_900mvpp row in CI, and recorded run R6).
   * - R7
     - An overlap of two bottom-plate switches at R6 or R7 shorts IHP to IHN, 38 fC per ns at 0.38 V.
     - minor
     - Each DAC group has a steering cell whose switch can only turn on once the other two switches'
       gates are low, so every change is break before make.
     - dac_ratio prints bbm_gap_ns, the smallest all-off gap over every change (recorded run R3).
   * - R8
     - codes_right counted over all strobes lets a wrong first code or a spare VALID pass.
     - minor
     - The n-th VALID is compared with the n-th expected code, and the figure is 0 when the count of VALID
       differs.
     - tests/codes_right.test: a wrong first code gives 7, an extra or a missing VALID gives 0, a swapped
       bit order and codes off by one are caught.
   * - R9
     - At ss_cold the bias lines charge from 0.87 uA in about 430 ns against 458 ns to the first strobe.
     - minor
     - The control waits 24 cycles after PD falls before the first R0, and IBIAS enters a low-voltage
       cascode (the pin sits at 0.64 V at tt in the power bench of the CI run of 2026-12-22).
     - startup row (wake bench) at every corner in CI.
   * - R10
     - function_mismatch needs about 80 decisions right in ten samples; with a 1.5 degree systematic stack
       it fails 5% of the time at 3.5 mV and 32% at 5 mV.
     - minor
     - Systematic budget 1.0 degree and comparator target 3 mV.
     - function_mismatch in CI.
   * - R11
     - About 37 flip-flops at 12 MHz draw 21 to 31 uW, and no figure measured logic power.
     - minor
     - Logic budget 20 uW with clock gating of registers that change once a conversion, and a goal on
       analog plus logic power.
     - The flow bench's logic_power_uw and the goal total_power_uw in CI. With the registers of the
       search, the code and the strobe enables on the kit's clock gate (open in cycles 5 to 8 of each
       conversion), the routed control draws 11.52 uW at tt, against 31.57 uW ungated (recorded run
       R14), and the IP 54.52 uW in all.
   * - R12
     - The comp_noise figure depends on the state and band chosen (0.76 mVrms to 1 GHz, 2.4 mVrms to
       10 GHz).
     - minor
     - The figure integrates the latch-node output noise with the precharge switch open over the
       preamp's noise bandwidth gm/(4C), divided by the gain.
     - comp_noise in CI, and tests/comp_noise.test against a known white density.
   * - R13
     - A phasor rotating 5 bins a sample visits only 6 or 7 of the 8 octants.
     - minor
     - The convert bench rotates 9 bins a sample (281.25 kHz), codes 3, 12, 21, 30, 7, 16, 25, 2.
     - function_typical and function_corners in CI.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss_cold and 900 mVpp a follower near its lowest output must sink about 100 fC at R6, which takes
       20 ns at 5 uA before settling starts, so the 35 ns budget can be missed. No bench ran transistors
       at 900 mVpp, and the model's stated inputs leave out the held path.
     - serious
     - The settling run confirmed the miss with the planned currents (2.6 mV after 49 ns). The sink and
       follower were resized (see R6) and now settle to 0.35 mV in 34.3 ns at ss_cold and 900 mVpp. The
       lowest follower output is 0.37 V at ss_cold, not 0.28 V. The model, when it is built, must take
       the held path's gain, compression and settling from runs at each corner from 300 to 900 mVpp.
     - The project's rows decode_900mvpp (octant 0 at 900 mVpp on transistors), th_settle_900mvpp and
       th_low_900mvpp, at every corner in CI, and th_track (recorded run R1). The model's held-path
       inputs are on the pending list until the model is built.

Review of the first circuit
---------------------------

The first circuit was read as a designer reads it, with a ss_cold run of the convert stimulus probing
the held nodes, and the plan's section on the drawn DAC and the model was worked through by hand. The
rows below give each finding with the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - From R8 to R0 the follower sinks are off, so each output starts its track near 0.85 V and falls
       at 1 uA into the DAC bottom plates. The value that the DAC holds then rests on the 83 ns from
       R4 to R5, and no bench measured it.
     - serious
     - The new th_sample bench showed the miss: 2.99 mV at tt, 4.05 mV at ss_cold and 1.81 mV at
       ff_hot at 900 mVpp, against 0.4 mV. The tracking sinks are now 2 uA and the boost sinks 6 uA
       more (8 uA from R4 to R8), which gives 0.028, 0.011 and 0.045 mV, at most 0.035 mV at the
       crossings, and 0.041, 0.019 and 0.063 mV at F4, where the top plates start to float. Power at
       tt rose from 33.8 to about 43 uW.
     - The project's row th_sample_900mvpp at every corner in CI, and recorded run R8. The failure
       note on the track-and-hold at the sampling edge gives the cause.
   * - V2
     - The four follower outputs drift together after R4 as VBN recovers from the four boost sinks.
     - minor
     - No fix. From R4 to F5 the I and Q pairs' differential outputs move apart by 8.8, 7.6 and
       10.1 mV at tt, ss_cold and ff_hot (600 mVpp), almost all of it the same 3.3 % gain step on
       both pairs, which cancels in the ratio. From R5 to F5 they move apart by 0.38, 0.22 and
       0.30 mV.
     - th_sample (drift_diff_mv and drift_diff_r5_mv), recorded run R8.
   * - V3
     - CI took 1641 s on one 8-core machine, the same check took about a third of that on another, a
       CI machine may have two cores, and the drawn DAC, the model and the flow add work.
     - serious
     - CI prints the wall and CPU seconds of each sign-off run (GNU time, children included). The
       whole-circuit runs are those that rows need (convert, wake, decode_0 to decode_3, power and
       decode_900mvpp). The DAC's ratio row runs on the array alone.
     - CI's own output, recorded runs R10 and R15.
   * - V4
     - The leaf schematics join every pin by a net label, so no signal path can be followed.
     - minor
     - The cells redrawn here (khuphase_dac, khuphase_dac_half, khuphase_dac_drive and khuphase_th)
       have wired signal paths, with labels kept for ports and long nets. The comparator and bias
       schematics were not redrawn.
     - The netlist of khuphase_dac_half is equal to that of its labelled drawing, and khuphase_th
       differs only in the sink widths of V1. The split DAC cells are new drawings, held by LVS
       against the layout and by the decode rows in CI.
   * - L4
     - dac_ratio folded a fixed top-plate offset into k at one reference level.
     - minor
     - k is taken from the slope between two reference levels (300 and 150 mV) and the offset is
       printed on its own (top_offset_mv, 0.005 to 0.006 mV on the extracted array).
     - dac_ratio in both configurations, recorded run R9.
   * - L6
     - The locked DAC row allows 2 degrees, ten times the 0.2-degree budget for the ratios.
     - minor
     - The project's row dac_thresholds_budget holds the same figure to 0.3 degrees, the phase that
       0.005 of k allows. The extracted array reads at most 0.013 degrees.
     - dac_thresholds_budget in the DAC's configuration at every corner, recorded run R9.
   * - L1
     - The SNDR script as planned took (D + 1/2) x 11.25 degrees less 180. The specified tone swings
       about 0 degrees, so a 180-degree square wave is added and a perfect quantizer reads about
       -5.6 dB at every amplitude while the span row still passes.
     - serious
     - meas/sndr.tcl wraps the phase into -180 to +180 degrees, with an optional centre for a tone
       about another phase, and fails a record that is short, garbled or not coherent.
     - tests/sndr.test: the ideal quantizer reads 31.138 dB for the tone centred on 0 and on
       180 degrees, and the same record read with the fixed shift reads -2.2 dB. The specification's
       "near 31.4 dB" is the 6.02 N + 1.76 dB formula, and two cases that hold 31.4 within 0.1 dB
       stay in as listed misses (tests/misses).
   * - L2
     - A logic bench that checks codes against the ideal 11.25-degree edges flags about 2.6 % of
       random phases of a correct control.
     - serious
     - tb/khuphase_logic_tb.sv checks each code against the algorithm's own edges (atan 0.2, 0.4
       and 0.7, mirrored in odd octants, with the measured ratios) and skips a band that the
       model's drawn offsets and noise give in phase at that conversion's amplitude.
     - The logic rows in the CI run of 82f059f: 1422 conversions checked, 1183 in a band, no
       failure, on the design's ratios with offsets drawn at 5 mV (E5). The fault
       ctrl_odd_octant_sign gives 319 failures.
   * - L3
     - With only the systematic comparator offset the model cannot show the error growth at low
       amplitude, and no offset slip could move a model figure.
     - minor
     - The model bench runs ten fixed-seed mismatch samples of the comparator at each corner, draws
       each of the four comparators' offsets from that sigma in ten fixed draws, and reports the
       worst draw.
     - sndr and sndr_range in CI. The fault comp_load_width_length_swapped moves the comparator's
       trip point to -16.6 mV, and sndr_range then reads 3.27 dB at tt.
   * - L5
     - The agreement deck holds +k from R5 and strobes once, while the model would run the whole
       search.
     - minor
     - The agreement bench bisects the model with the deck's own stimulus (model/khuphase_threshold_tb.sv),
       with the model's parameters from block decks at the same corner, systematic offsets and no
       noise.
     - agreement in CI. At tt the model's thresholds are 11.294, 21.786 and 35.008 degrees against
       11.263, 21.786 and 34.976 degrees on transistors, 0.031 degrees apart at most.
   * - L7
     - Logic power taken with the logic bench's PD pulses would understate continuous conversion.
     - minor
     - The flow takes its activity from tb/khuphase_ctrl_activity_tb.sv, 300 conversions in a row
       after one PD release, with seeded random decisions.
     - logic_power_uw of the flow bench in CI, recorded run R14.
   * - L8
     - The strobes are enables ANDed with the inverted clock, and the enables change as it falls. A
       simulator without delays cannot see the race.
     - minor
     - OpenSTA infers no gated-clock check where the gated clock leaves through a port, so the SDC
       puts a data check (setup and hold) on each strobe gate, which the flow repairs and the flow
       bench reports. The clock tree is built without insertion delay, which had put the gates'
       clock 0.35 ns behind their enables at the fast corner. The registers behind the strobe
       enables take the kit's clock-gate cell (sky130_fd_sc_hd__dlclkp_1), whose own setup and hold
       the timing includes.
     - The project's row flow_gating (gating_slack_ns, 0.323 ns) and flow_setup and flow_hold in CI,
       recorded run R14 and the failure note on the strobe gates.


Review of the signed-off converter
----------------------------------

The signed-off converter was read as a designer reads it (netlists, both sign-off reports, the layout
picture, the datasheet and trial runs of one convert deck with other solver settings), and the plan
for the drawn core and a 6-bit variant was then worked through by hand against the built project.
The B rows come from the first reading and the D rows from the second. D2 and D3 bear on the 6-bit
variant, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The converter's sign-off spent about 70 % of its CPU time in whole-converter transients on
       the Sparse solver with a 2 ns largest step, so a slower 2-core machine could pass CI's 2-hour
       limit once the drawn cells and the variant are added.
     - serious
     - KLU in every transient deck, the noise deck left on the Sparse solver, and a 10 ns print step
       in convert, wake, decode and power. The bench of the held path's lag samples only the first
       conversion, and the latch-load fault is caught by the comparator's own systematic-offset row
       in place of a model run at three corners.
     - Recorded run R16 (old and new decks side by side) and R17 (CPU of the old and the new
       sign-off on one machine).
   * - B2
     - Only the DAC array was drawn, so the comparators' layout offset and latch balance, the
       followers' matching and the drive's gap after extraction were seen by no run.
     - serious
     - The comparator, the track-and-hold, the bias cell and the DAC drive are drawn, each with its
       configuration of kind analog and its row, and every row of signoff/khuphase.toml runs on the
       five extracted cells.
     - comp_systematic, th_pair_offset, bias_wake and bbm_gap in CI, and every converter row on
       extracted cells in CI.
   * - B3
     - The 30-sample sigma row cannot see a trip point moved alike in every sample, as the latch-load
       fault did by 16.65 mV.
     - minor
     - The drawn comparator's row comp_systematic holds the bisected trip point to 0.5 mV at every
       corner with no mismatch.
     - comp_systematic in CI, which catches the faults comp_load_width_length_swapped and
       comp_xn_link_off_mirror.
   * - B4
     - The model drew the comparators' offsets alone, so the followers' pair offsets and the I-to-Q
       gain mismatch were in no model figure.
     - minor
     - The model bench runs th_lag in ten fixed-seed mismatch samples at its corner, and draw n of the
       model takes the held offset and gain of each channel from sample n.
     - sndr and sndr_range in CI, which print the largest held offset and gain error of the draws.
   * - B5
     - ERBW read the end of the sweep because the model held the input as it was at the sampling
       edge.
     - minor
     - Each channel of draw n is sampled its own measured track-mode lag before the edge, so the
       I-to-Q lag difference of the samples acts on the tones. The datasheet states what ERBW rests
       on.
     - erbw in CI (stretch), with held_lag_ns and held_skew_max_ns printed by the model bench.
   * - B6
     - The datasheet gave no supply current in power-down and no split of the power by block.
     - minor
     - The power bench meters each block's supply in a copy of the core and prints its share, and
       pd_current prints the supply current with PD high.
     - power in CI; pd_current at every corner (recorded run R18).
   * - B7
     - The comparator and bias schematics joined their pins by labels alone.
     - minor
     - Both are redrawn with wires on their signal paths.
     - LVS of each drawn cell in CI.
   * - D1
     - comp_offset reads on a 0.833 mV grid, so a 0.5 mV systematic row on it would hide a window of
       about 0.42 mV, and the model took its systematic offset from the same reading.
     - serious
     - comp_trip bisects a DC differential input to under 10 uV from below and from above, and
       prints the mean of the two trip points. The model takes its systematic offset from it.
     - comp_systematic in CI; the model bench's offset_v; solver check in recorded run R17.
   * - D2
     - The 6-bit budget left out the followers' pair offset, so the ten-sample row of the variant
       would fail about three seed sets in four.
     - serious
     - Followers of the variant at four times the gate area, and a budget with 0.5 degree of
       systematic error.
     - Not built: the 6-bit variant stands in the pending list.
   * - D3
     - Halving the comparator's offset by size would pull alpha to 0.65 to 0.74 and load the
       followers with 150 to 300 fF more.
     - serious
     - The variant keeps the 5-bit pair and trims the latch's balance at wake.
     - Not built: the 6-bit variant stands in the pending list.
   * - D4
     - The planned accuracy checks were finer than the benches resolve or within the solver's own
       scatter, and covered one convert run at tt.
     - serious
     - Continuous figures compared at three corners, each tolerance above the old deck's scatter
       between reltol 1e-3 and 1e-4, with every block deck on its own step.
     - Recorded runs R16 and R17.
   * - D5
     - comp_noise and th_track probe internal nets (xp, xn, hp, hn, sap), which a layout labelling
       only its ports would extract under generated names.
     - serious
     - The layout scripts label those nets, and ``make layout`` fails when one is missing from the
       extracted netlist. th_track no longer reads a device's vdsat by name.
     - ``make layout`` in CI, and comp_noise on the extracted comparator in CI.


Review of the drawn core
------------------------

The landed core was run whole on a clean clone on a second host and read as a designer reads it:
every configuration's report, the layout scripts against their schematics with the kit's stress
parameters, the benches, the model's parameter path, the faults and the pending list. Per-finger
stress was simulated with the kit's tt models, and one convert run was profiled with four solver
settings. The E rows come from that reading. The plan's repairs were then worked through by hand
against the built project, and the F rows are the faults found in them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The followers of each track-and-hold were one diffusion of eight 10 um fingers, A B B A A B B
       A, so A owned both end fingers. With the drawn stress the held pair read about 3 mV of offset
       of the same sign in I and Q, which cancels only at k = +1 and moves the other thresholds by
       about a degree at 600 mVpp. Magic extracts no SA or SB, so no run saw it.
     - serious
     - The followers are two diffusions of four, ABBA beside BAAB, so each side owns two end and two
       inner fingers in common centroid. Every drawn cell now signs off on its extracted netlist
       with the drawn sa, sb and sd of every finger (F3).
     - th_pair_offset with stress at four corners in CI; today's layout read 3.065 mV at tt before
       the redraw (recorded run R19).
   * - E2
     - The comparator tail was six 2 um fingers in one diffusion against reference fingers that
       each have an open end, so with stress it carried about 82 % of its design current and the
       slow and cold crossing, already at 31.7 ns of the 41.7 ns half cycle, lost margin.
     - serious
     - The tail is drawn in the surroundings of its reference, and a row of the project's own holds
       the tail current over the reference current within 3 % of the design ratio.
     - comp_tail_ratio at every corner in CI; the decision time at the slow and cold crossings with
       stress in recorded run R19.
   * - E3
     - MN1 and MN3 of the bias cell were ABBA in one diffusion with MN1 on both ends, and MP3 and
       MP4 sat off the reference's centroid, so the PMOS bias lines ran a few percent high.
     - minor
     - Redrawn with the same rule as the tail.
     - bias_wake and comp_tail_ratio in CI, recorded run R19.
   * - E4
     - No planted fault moved a figure of the model: the latch-load fault fails the comparator's own
       row, and the DAC group miscount failed only the DAC's threshold row, in a configuration that
       runs no model.
     - serious
     - The project's row sndr_typical holds the model's SNDR at tt on the nominal block runs (no
       mismatch samples) at 30.2 dB or more, and the miscount is planted against it in the
       converter's configuration.
     - sndr_typical and the fault dac_group_miscount in CI.
   * - E5
     - The logic bench read a parameter file of an earlier model run, so its edges and skip bands did
       not follow the cells, and its coverage figure stood at two values in the documents.
     - serious
     - The bench writes its own parameters from the design's ratios, with comparator offsets drawn
       at the specification's 5 mV and noise at 1.0 mVrms, and the committed file and its make
       target are gone.
     - logic_bench and logic_coverage in CI (F4).
   * - E6
     - The low-supply settling row ran ff, 85 C and 1.62 V with low passives, while the case that
       first failed had high ones.
     - minor
     - That case is a corner of the track-and-hold's own configuration, where every row of the cell
       holds, with the settling and sampling rows moved there from the converter's configuration.
     - Corner ff_hot_lowv of signoff/khuphase_th.toml in CI.
   * - E7
     - The model's mismatch draws rested on the order in which the deck and the header set the seed;
       were it to change, every sample would read alike and SNDR would pass with no offsets.
     - minor
     - The model bench fails when its comparator samples or its held-path samples all read alike.
     - The model bench in CI.
   * - E8
     - CI of ec76de3 took 2,091 s and 14,110 CPU s on the slower of two 8-core hosts, so a 2-core
       host of that speed would nearly fill CI's two hours before the 6-bit variant adds about 40
       whole-converter runs.
     - serious
     - A leaner DAC drive, reltol 2e-3 in the whole-converter decks after a side-by-side check, the
       model's mismatch runs and the agreement bisection cut to what their figures need, and a
       shorter comp_trip trial, all measured against the CI of ec76de3 on one host.
     - CI's CPU seconds, recorded run R21; the solver check in recorded run R20.
   * - F1
     - A budget of 150 % of ec76de3's CPU with the 6-bit variant would need over 10,500 s on two
       cores of the slower host.
     - serious
     - Both variants at most 130 % of ec76de3, the 5-bit alone at most 65 %, and the README states
       which hosts CI fits.
     - Recorded run R21 and the README's CI section.
   * - F2
     - The 5-bit's 65 % left out the work's own additions: the model fault's rerun, a fourth corner
       and block runs in the logic bench would each take more than was left.
     - serious
     - Every new row and fault counted, the SNDR row on nominal block runs, the crossing case in the
       track-and-hold's configuration, the logic bench on the design's ratios.
     - Recorded run R21.
   * - F3
     - Stress typed into a schematic is checked once, since netgen drops sa, sb and sd, and a
       redrawn cell could bring an end-finger offset back with CI green.
     - serious
     - Each layout script notes the sa, sb and sd of every finger it places, ``make layout`` writes
       them into the extracted netlist (and fails where a device and a noted finger do not pair
       up), and every configuration signs off on that netlist through its ``extracted`` key. The
       model keeps each held channel's nominal offset as an offset.
     - ``make layout`` and every configuration in CI.
   * - F4
     - The design's ratios with a fixed 5 mV band would check too few conversions, and a fixed band
       with offsets drawn at 5 mV fails a correct control.
     - serious
     - Offsets drawn at 5 mV, noise at 1.0 mVrms, a band of each draw plus six sigma of noise, and
       2,600 conversions.
     - logic_coverage in CI.
   * - F5
     - A dummy at each end of A B B A A B B A leaves about a fifth of the stress difference and loads
       OUTP alone.
     - minor
     - Not used: the followers are ABBA beside BAAB.
     - th_pair_offset in CI.
   * - G1
     - After a long power-down the top plates sit at 0 V, and the first reset pulled VCM to -0.26 V:
       up to four codes wrong with VALID high.
     - serious
     - VCM follower from a replica of its sink.
     - decode_sleep, startup_sleep in CI.
   * - G2
     - The fixture's 10 MOhm beside IBIAS ran every bias current 6.5 % low; at 1 uA the total power
       read 71.41 uW.
     - minor
     - Ideal 1 uA reference; cascode gate from VG, whose branch replaces its own.
     - power, total_power_uw in CI.

Minor points of the same review: the power bench now fails unless its eight codes are right; the DAC's
threshold row judges the ratios of both signs; README and datasheet give one input range; comp_noise
integrates the input-referred spectrum up to gm/(4C), still a .noise estimate; the comparator
script's comments match its wires.
