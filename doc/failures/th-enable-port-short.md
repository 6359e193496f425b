# Track-and-hold enable shorted to its own buffer

## Failure

The first LVS of the drawn track-and-hold failed on the enable. The schematic named the output of its enable buffer (MT5, MT6) `en`, and SPICE does not tell case apart, so that net and the port `EN` were one node in every netlist since the first circuit. The buffer therefore drove the port it was fed from, in phase with the control's bridge, and the sink switches took the port directly. The layout kept the two apart, which LVS then refused.

## Fix

The buffer's output is now the net `enable`, which drives the gated and boosted sink switches as drawn. The sinks now turn on and off through the buffer's delay. th_sample on the schematic at tt moved from 0.028 to 0.039 mV with the change, and reads 0.022, 0.026 and 0.033 mV at tt, ss_cold and ff_hot on the extracted cell, against the limit of 0.4 mV.
