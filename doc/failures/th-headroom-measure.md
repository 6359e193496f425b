# Sink headroom measure in th_track

## Failure

th_track found the time of the lowest output with `meas ... when v(outp)=MIN`, where MIN came from a `min` measure of the same trace. The equality crossing is not found when the minimum falls on a time point, so at tt and ff_hot the run stopped with tlow, vsink and vdsat found nothing.

## Fix

The bench now forms the headroom trace, the drain voltage of the 1 uA sink device less its vdsat, and takes its minimum over the EN window. This is the worst headroom of the sink, which occurs at the lowest output.

Once the track-and-hold was drawn, the device behind that vdsat had no name of its own in the extracted netlist, whose devices are numbered. The bench now prints the lowest drain voltage of the gated sink, `sink_drain_min_v`, read on the labelled net `sap`, which both views carry.
