# Settled value of th_sample

## Failure

The first th_sample deck took the settled value of each follower output from a second run that held the sample for another 600 ns. With the first circuit at ss_cold it read about 7.2 mV on all four outputs at every amplitude. Nearly all of it is the recovery of VBN and VBP after R4, where the four boost sinks switch on and the comparators are enabled (V2 in the review of the first circuit). That error is common to the four outputs, and the difference of each pair moves by 0.02 mV from R5 to F5 while the DAC stays on the followers. The error that the track from the idle level leaves was hidden under it.

The second deck compared each output at R5 with a run whose track ran 1.33 us from the first conversion's R0. At ss_cold and 900 mVpp it read 0.91 mV, of which 0.57 mV was on all four outputs at every amplitude. That run never enabled the comparators in the first conversion, so their tail nodes started from another state and the VBP step at R4 was 3 mV higher than in the run under test.

## Fix

The reference run now repeats the first conversion exactly, then keeps the sinks on from its R8 and starts the track and the DAC's sample side there, so the output reaches its level long before R4. Every edge from R4 on is the same in both runs, and only the idle differs. The part common to the four outputs fell to 0.008 mV. The long hold is still printed (level_err_*_mv) to show the size of the common bias recovery.

The run-to-run spread of the switch pedestal at R4 (near 20 mV) was up to 0.27 mV with the default tolerance, which moved sample_err_600_mv at ff_hot to 0.26 mV while 300 and 900 mVpp read 0.03 mV. The deck runs with reltol = 1e-4, which holds the pedestal within 15 uV.
