Recorded runs
=============

These runs back the serious findings of the design review. Each is one bench at one corner, made with
``signoff sim signoff/khuphase.toml BENCH --corner CORNER`` on 2026-12-22, on the schematic netlists of
the leaf cells (transistors, junction areas and estimated wire loads). Wall times are for one ngspice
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
----------------------------------------------------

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
