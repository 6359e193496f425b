# DRC errors in the first drawn track-and-hold

## Failure

The first build of `layout/khuphase_th.tcl` broke capm.11: the met3 of the via stacks that lead to the hold capacitors' top plates lay closer than 1.34 um to the capacitors. A 0.3 um met2 track between via pads 0.12 um apart, and the met4 VSS spine beside the bottom-plate straps, also left notches below the minimum width and spacing.

## Fix

The top-plate stacks sit 11.7 um below the capacitor centre, wires are drawn as wide as the pads they join, and the join bar is wider. Magic and KLayout report no error.
