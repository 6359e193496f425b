Porting from the published design
=================================

khuphase keeps the IQ-assisted algorithm and the block plan of "A 5b 12.9 uW Charge-Redistribution
Phase Domain ADC for Low Power FSK/PSK Demodulation" (Sections II and III): two track-and-holds,
two differential unary DACs of 20 units a side segmented 17/3, 14/6 and 12/8, four static latched
comparators, and successive approximation after the octant decision. The published converter was
built in a 0.18 um process from a 1.2 V supply with 2.4 fF metal-metal unit capacitors. khuphase runs
from 1.62 to 1.98 V on SKY130 with the kit's MIM capacitor, takes its I and Q at a 1.2 V common mode,
and must decode right at every corner from -40 to 85 C. The changes below follow from those
differences. Each figure names the run that made it: the CI run named in the README, a
recorded run of the design, or a `signoff sim` run.

Unit capacitor
--------------

The published unit is a 2.4 fF plate in metal 5, about 50 fF at each comparator input node. On
SKY130 the DAC units are the kit's ``cap_mim_m3_1``, at 2 fF/um2 with a mismatch of 0.47 % over
the square root of the area in um2. The unit is a 4.3 um square of 39.6 fF, so one
side of a DAC is 0.79 pF and the unit mismatch is 0.11 %.

The size is set by the comparator, not by the matching. A pair with an offset sigma near 3 mV needs
about 30 um2 a device (design review R3), which puts roughly 100 fF on each top plate. With 9 fF
units the top-plate attenuation alpha would fall to 0.64. With 39.6 fF units the extracted array
gives alpha of 0.859, 0.864 and 0.853 at tt, ss_cold and ff_hot (recorded run R9), and the ratios
k on the drawn array are within 0.0004 of 0.2, 0.4 and 0.7 (threshold shift at most 0.0166 degrees,
CI run, ``dac_thresholds``). The MIM bottom plate has no parasitic in the kit's model, so until the
layout was drawn it was entered as an estimated wire load. The drawn array has 569 fF of wiring
capacitance in all, 83.8 fF of it on each top plate.

Common-mode window
------------------

I and Q arrive at 1.2 V common mode, 0.42 V below the lowest supply. At ss_cold and 1.62 V with the low input pin at 0.975 V, an NMOS switch
has 0.27 V of gate drive against 0.76 V of threshold, and a standard PMOS needs about 1.23 V of
source-gate voltage with body effect. The input switch is therefore a ``pfet_01v8_lvt`` alone,
sized for 1.8 kOhm at ss_cold, with its well at VDD (design review R1).

The held outputs are source followers (``nfet_01v8_lvt`` W=40 L=0.5 on a 0.81 pF hold), which
drop the 1.2 V input by a threshold. The low follower output at 900 mVpp is 0.438, 0.365 and
0.506 V at tt, ss_cold and ff_hot (CI run, ``th_low_900mvpp``), against the sinks' 0.25 V floor.
The held gain is 0.902 at tt and 0.898 at ss_cold, flat to 0.05 % from 150 to 450 mV of input
(``th_held`` through the model bench).

The comparator pair sees the DAC top plates at VCM, which the bias cell holds at 0.47 V at
ss_cold (0.39 V at tt, 0.32 V at ff_hot, CI run, ``bias_wake``). A ``pfet_01v8`` pair there would leave almost nothing for its tail, so the pair is
``pfet_01v8_lvt`` with a simple mirror tail and a wide enable switch (design review R2). The
comparator decides right at 0.45 and 0.85 V input common mode at ss_cold (recorded run R2). The
step-1 comparators take the held pairs directly, near the follower levels above.

Device sizes for noise and kickback
-----------------------------------

The published comparator has a worst Monte Carlo offset of 15 mV. Here the four comparators must
resolve the 19.6 mV smallest in-octant input at 600 mVpp with the systematic errors on top, so the
pair is 30 um wide and 1 um long in four fingers (30 um2 a device): the offset sigma is 3.05 mV
over 30 fixed-seed samples of the extracted comparator (3.43 mV on the schematic), against 5 mV in
the specification. The latch loads are ``nfet_01v8_lvt`` W=1 L=4, long so their gm stays well under
the pair's, which keeps their own mismatch small at the input. Input-referred noise is 0.252, 0.221
and 0.277 mVrms at tt, ss_cold and ff_hot on the extracted comparator (``comp_noise``, a .noise
estimate). Both figures are from the CI run of commit 0223002 named in the README.

Kickback was the reason for the published static comparator, and it stays: the latch nodes are
isolated from the SR latch by AND gates and precharged by one switch. The larger DAC (0.79 pF a
side, near 16 times the published array) takes the kick with less disturbance, and the top-plate
reset level VCM is decoupled by 1.3 pF in the bias cell. The bigger array costs settling instead.
Each follower sinks the charge of up to 14 switching units at R6, so the sink is 2 uA while
tracking and 8 uA from R4 to R8, which settles the low output within 0.4 mV in 35 ns at every
corner and at 1.62 V (CI run, ``th_settle_900mvpp`` and ``th_settle_900mvpp_lowv``).

Each DAC samples its own channel against the other's held pair
-------------------------------------------------------------

In the published design the capacitor network of DAC_I takes I itself and weighs it against the
held Q_H of the other channel's T/H, and the two have different common modes (Section III). In
khuphase each DAC samples its own channel from that channel's follower outputs, and takes the other
channel's held pair as its reference. Both sides of every ratio then pass through the same kind of
follower, so the follower gain and level shift appear in the sample and in the reference and
cancel, and the top plates see one common mode. The residue is the difference between the held level at the DAC's sampling
edge (F4, where the top plates start to float) and at the strobes, 0.03 % at tt and 0.1 % at
900 mVpp (``th_held``), and a 0.1 % coupling from one channel into the other's reference at the
strobe. The model carries both. The thresholds found by bisection on transistors with the extracted
DAC are 11.263, 21.786 and 34.976 degrees at tt, within 0.05 degrees of atan 0.2, 0.4 and 0.7, and
the model finds the same within 0.031 degrees (``signoff sim signoff/khuphase.toml agreement --corner tt``).

Bias distribution
-----------------

khuphase takes one 1 uA input current (IBIAS) and mirrors it to the track-and-hold sinks (VBN),
the comparator tails (VBP) and the top-plate reset level (VCM). The cascode sits at the input alone: IBIAS enters a low-voltage
cascode whose gate is the VCM follower's gate VG, so the pin stays near 0.65 V at tt (CI run,
``power``) and the unit device sits at 0.26 V of drain (operating point at tt, recorded run R23). The branches to the blocks are simple mirrors, because a cascode in
each branch would take the headroom that the low follower outputs and the comparator tail at
VCM do not have at ss_cold. Phase-gated enables switch the sinks and tails, and decoupling on VBP
and VBN holds the lines when they switch. VCM is set by an LVT diode in weak inversion and driven
by a source follower whose gate stands one nfet_01v8 Vgs above a replica of that diode. The
follower is three copies of the replica's upper device and carries three times the replica's
current, 1.69 uA at tt (recorded run R23), into three copies of the diode, its sink. It sources the reset charge as readily as it sinks it, which the first
reset after a long power-down needs: the top plates have leaked to 0 V, and the sinks pull their
bottom plates down by about 0.5 V as they turn on (failure note on the top plates and VCM after a
long power-down). After PD falls the control waits 24 cycles for the bias
lines to settle before the first conversion (design review R9).

Supply, power and speed
-----------------------

The published converter draws 10.76 uA from 1.2 V (12.9 uW). khuphase draws 57.69 uW at 1.8 V
and tt (CI run, ``power``), mostly in the follower sinks and the comparator tails, whose currents
are set by settling into the larger array at 1.62 V and by the comparator's offset area. The
control logic is synthesised SystemVerilog on sky130_fd_sc_hd, and its power is given apart in
the datasheet.
