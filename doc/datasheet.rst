khuphase datasheet
==================

5-bit charge-redistribution phase-domain ADC, 1 MS/s, SKY130

Description
-----------

khuphase converts the differential I and Q baseband of a low-power FSK/PSK receiver straight into a
5-bit phase code at 1 MS/s from a 12 MHz clock. It uses the IQ-assisted algorithm of "A 5b 12.9 uW
Charge-Redistribution Phase Domain ADC for Low Power FSK/PSK Demodulation" (Section II). Four
comparisons give the octant, and two steps of successive approximation weigh the held I against
the held Q in two differential unary DACs whose ratios k = 0.2, 0.4 and 0.7 place the in-octant
thresholds at atan k. No amplitude or arctangent is computed, so the code holds over an input
amplitude range of 300 to 900 mVpp.

The IP contains two source-follower track-and-holds, two DACs of 20 cap_mim_m3_1 units a side,
four static latched comparators, a bias cell fed by a 1 uA reference current, and the conversion
control in synthesised logic. It runs from 1.62 to 1.98 V over -40 to 85 C.

Block diagram
-------------

::

    IP,IN --[TH_I]--IH--+--> COMP_I1 (I > 0)
                        +--> DAC_I sample --+
                        +--> DAC_Q reference |   DAC_I --> COMP_I2 (Q > I, then |I| > k|Q|)
    QP,QN --[TH_Q]--QH--+--> COMP_Q1 (Q > 0) |
                        +--> DAC_Q sample ---+   DAC_Q --> COMP_Q2 (-Q > I, then |Q| > k|I|)
                        +--> DAC_I reference
    IBIAS, PD --[BIAS]--> VBN, VBP, VCM
    CLK, PD, 4 decisions --[CTRL]--> TRACK, DAC_RST, DAC_SMP, cross codes, strobes, enables, D[4:0], VALID

Each DAC samples its own channel and takes the other channel's held pair as its reference, so
the follower gain and level shift cancel in each ratio.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IP, IN
     - input
     - differential I, 1.2 V common mode, 300 to 900 mVpp differential
   * - QP, QN
     - input
     - differential Q, as I
   * - CLK
     - input
     - 12 MHz, twelve cycles a conversion
   * - IBIAS
     - input
     - 1 uA into the pin, which sits at 0.65 V at tt
   * - PD
     - input
     - power-down, active high: every block and the bias off, every output low
   * - D[4:0]
     - output
     - phase code, 11.25 degrees a step, counter-clockwise from +I
   * - VALID
     - output
     - high for one cycle from R8 of each conversion

The phase of code D is (D + 1/2) x 11.25 degrees, with code 0 just above +I and code 8 just above +Q.

Timing
------

After PD falls the control waits 24 cycles for the bias lines, then converts continuously. Rn is
the rising and Fn the falling clock edge of cycle n of a conversion.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Edge
     - Event
   * - R0
     - track-and-holds track, DAC bottom plates join their own channel, top plates reset to VCM
   * - R4
     - input sampled on the hold capacitors (the sampling instant), comparators enabled
   * - F4
     - top-plate reset opens, so each DAC holds its sample
   * - R5
     - bottom plates switch to the other channel's held pair at k = +1 (DAC_I) and -1 (DAC_Q)
   * - F5
     - step 1: all four comparators strobe (I > 0, Q > 0, Q > I, -Q > I)
   * - R6, F6
     - step 2: the DAC chosen by the octant switches to k = 0.4 and its comparator strobes
   * - R7, F7
     - step 3: k = 0.7 or 0.2, one strobe
   * - R8
     - D updated and VALID high; track-and-holds and comparators off; cross codes back to k = +-1
   * - R9 to R11
     - VALID low, blocks idle

A strobe is high while CLK is low. The code of the sample taken at R4 appears at R8 of the same
conversion, 333 ns later.

Electrical characteristics
--------------------------

VDD = 1.8 V and 27 C at tt, 1.62 V and -40 C at ss_cold (resistors and capacitors high), 1.98 V and
85 C at ff_hot (low), IBIAS = 1 uA, inputs at 1.2 V common mode through 10 kOhm a pin, 12 MHz clock.
Min and max are over the three corners, typical is tt. Every transistor figure comes from the netlists
that Magic extracts from the five drawn cells, with their wiring capacitance, and the source column
says whether a figure comes from those or from the model.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 28

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source and run
   * - Resolution
     -
     - 5
     -
     - bit
     -
   * - Conversion rate
     -
     - 1
     -
     - MS/s
     -
   * - Codes right at the 32 bin centres, 600 mVpp
     - 32
     - 32
     - 32
     - of 32
     - extracted, CI run (decode_0 to decode_3)
   * - Smallest comparator input at a strobe, 32 bin centres, 600 mVpp
     - 21.64
     - 22.00
     - 22.11
     - mV
     - extracted, CI run (smallest margin_mv of decode_0 to decode_3 at each corner: 22.00 at tt, 22.11 at ss_cold, 21.64 at ff_hot)
   * - SNDR, 600 mVpp, 62.01 kHz phase tone, worst of ten draws
     - 30.60
     - 30.62
     - 30.66
     - dB
     - model, CI run
   * - SNDR departure from 600 mVpp, 300 to 900 mVpp
     - 0.72
     - 0.77
     - 0.82
     - dB
     - model, CI run
   * - SNDR departure from 600 mVpp, 200 to 900 mVpp
     - 1.45
     - 1.67
     - 1.67
     - dB
     - model, CI run
   * - ERBW
     - 449.7
     -
     -
     - kHz
     - model, CI run, end of the sweep
   * - DNL, largest
     - 0.176
     - 0.176
     - 0.180
     - LSB
     - model, CI run
   * - INL, largest
     - 0.117
     - 0.117
     - 0.117
     - LSB
     - model, CI run
   * - In-octant thresholds (ideal 11.31, 21.80, 34.99)
     -
     - 11.32, 21.79, 34.95
     -
     - deg
     - extracted, CI run (agreement)
   * - Model against transistors, thresholds
     - 0.060
     - 0.108
     - 0.170
     - deg
     - model and extracted, CI run
   * - Comparator offset, sigma of 30 samples
     -
     - 2.93
     -
     - mV
     - extracted, CI run (3.43 on the schematic, CI run of fd0941a)
   * - Comparator systematic offset, bisected, no mismatch
     - 0.029
     - 0.034
     - 0.039
     - mV
     - extracted, CI run (comp_systematic)
   * - Comparator input-referred noise
     - 0.379
     - 0.439
     - 0.491
     - mVrms
     - extracted, .noise estimate referred to the comparator's input, CI run
   * - Held-pair offset, 600 mVpp, no mismatch
     - 0.016
     - 0.016
     - 0.030
     - mV
     - extracted with diffusion stress, CI run (th_pair_offset, the max at ff_hot)
   * - Held-pair offset, largest of five mismatch samples
     - 2.03
     - 2.48
     - 2.48
     - mV
     - extracted, CI run (model bench, five th_lag samples)
   * - Track-mode lag of the held path
     - 6.85
     - 7.98
     - 9.12
     - ns
     - extracted, CI run (model bench, th_lag)
   * - DAC top-plate attenuation alpha
     - 0.853
     - 0.859
     - 0.864
     -
     - extracted, CI run (model bench)
   * - Break-before-make gap, smallest
     - 1.10
     - 1.25
     - 1.25
     - ns
     - extracted, CI run (bbm_gap)
   * - Analog power, converting
     -
     - 57.69
     -
     - uW
     - extracted, CI run (power)
   * - of which bias cell and IBIAS pin
     -
     - 8.47
     -
     - uW
     - extracted, CI run (power)
   * - of which track-and-holds
     -
     - 37.06
     -
     - uW
     - extracted, CI run (power)
   * - of which comparators
     -
     - 9.44
     -
     - uW
     - extracted, CI run (power)
   * - of which DACs and drives
     -
     - 2.72
     -
     - uW
     - extracted, CI run (power)
   * - Logic power, converting
     -
     - 11.52
     -
     - uW
     - routed logic, R14 and CI run
   * - Supply current with PD high, 2 to 4 us after the supply ramp
     - 4.5
     - 19.5
     - 1430
     - nA
     - extracted, R23 (pd_current on the cells of 1ab896a: PD high from the start of the ramp, current
       averaged 2 to 4 us after it, while the DAC top plates still stand where the ramp left them);
       the max is ff_hot. After a long power-down, with the top plates settled, the current at ff_hot
       is higher and is not given
   * - Conversions right after PD falls, supply ramped from zero and PD released 700 ns later
     - 2
     - 2
     - 2
     - first two
     - extracted, CI run (startup)
   * - Conversions right after PD falls, supply steady and PD high at the operating point (the state
       that a long power-down leaves)
     - 8
     - 8
     - 8
     - first eight
     - extracted, CI run (decode_sleep; startup_sleep holds the first two of wake_sleep)

The CI run is that of 2026-12-24 on a clean clone of commit 1ab896a, whose netlists carry the drawn diffusion stress of every finger. The recorded runs are described
in the recorded runs document. Comparator noise is an estimate from .noise, because ngspice has no
periodic noise analysis. With the precharge switch open, the latch-node noise is referred to the
input at each frequency and integrated up to the preamplifier's noise bandwidth gm/(4C), so the
gain's roll-off below that bandwidth is counted. The power split comes from the power
bench, which meters each block's supply in a copy of the core, and its four shares add up to the
total.

The model takes the held gain and coupling, each held channel's nominal offset, alpha, the DAC
ratios, the top-plate offset and the comparators' systematic offset, offset sigma and noise from
block simulations at the corner of the run. The held offset stays an offset, apart from the gain, so
an offset common to I and Q moves the model's thresholds as it moves the transistors'. Draws n and
n + 5 of the ten take each channel's held offset, gain and track-mode lag from fixed-seed mismatch
sample n of five of the held path, and each draw its own comparator offsets. Each channel is held as
the input was its own lag before the sampling edge, so the difference between the I and Q lags acts
on every tone (up to 0.82 ns at tt and 0.50 ns at ss_cold among the five samples). A lag or an
amplitude loss common to I and Q moves no phase, so the ERBW rests on that difference alone. The SNDR
at 449.7 kHz is within 0.04 dB of its value at 62 kHz on draws 1 to 5, so the ERBW stands at the end
of the sweep, the highest coherent tone below 500 kHz. The model takes the held reference at the
first strobe for all three steps and leaves out the follower's settling after the R6 step, which is
under 0.27 mV at every corner (CI run, th_settle_900mvpp and th_settle_900mvpp_lowv).

Curves
------

Codes against input phase, slow ramp at 600 mVpp (model at tt, ``make plots`` on commit 1ab896a):

.. image:: plot_codes.png

Spectrum of the phase at 600 mVpp, 62.01 kHz tone, 2048 points, first offset draw (model at tt, ``make plots`` on commit 1ab896a):

.. image:: plot_spectrum.png

SNDR against input amplitude, 62.01 kHz tone (model, ``make plots`` on commit 1ab896a):

.. image:: plot_sndr_amplitude.png

SNDR against phase tone frequency, 600 mVpp (model, ``make plots`` on commit 1ab896a):

.. image:: plot_sndr_frequency.png

Layouts, each from one Magic script in ``layout/``: the DAC array (76.2 um by 77.7 um), the
comparator (46.1 um by 26.2 um), the track-and-hold (59.0 um by 58.6 um), the bias cell (129.5 um by
26.0 um) and the DAC drive (108.4 um by 6.6 um):

.. image:: khuphase_dac_layout.png

.. image:: khuphase_comp_layout.png

.. image:: khuphase_th_layout.png

.. image:: khuphase_bias_layout.png

.. image:: khuphase_dac_drive_layout.png

The curves are made by ``make plots`` (``doc/plots.tcl`` with gnuplot, from a model run at every
corner, and ``layout/plot.py`` with KLayout).

Integration
-----------

Drive each input pin through the mixer's output impedance (the benches use 10 kOhm) at 1.2 V common
mode. The ratio of I to Q carries the phase, so the two channels must have matched gain ahead of the
converter; a gain error of 1 % between them moves an in-octant threshold by up to 0.29 degrees.
IBIAS takes 1 uA from a current source into the pin. Read D at the falling edge of VALID or at R9.
Hold PD high until the supply is up, and allow 24 cycles after PD falls before the first VALID
(32 rising edges in all from PD falling to the first VALID). Every code that VALID marks is right
from the first conversion, both after the supply ramp and after a power-down long enough for the
DAC top plates to leak to 0 V. Power-downs of intermediate length, which leave the plates between
those two states, were not run.
