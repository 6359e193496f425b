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
       R8 (the same average) with a W=40 L=0.5 follower and a 0.81 pF hold capacitor.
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
     - Not built yet: the flow and its logic_power_uw are on the pending list.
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
