# Magic DRC errors in the first drawn DAC

## Failure

The first build of `layout/khuphase_dac.tcl` left 42 errors in Magic's full rules. Most were met3 spacing (met3.2) between the via stacks of the two bottom-plate join lines above the switch row. Each stack carries a 0.5 um met3 pad, the least square that meets the met3 minimum area, and that pad overhangs the 0.4 um join line, so lines 0.7 um apart left 0.2 um between pads. The other two were mcon spacing (mcon.2) at the top-plate reset pair. Both nfets were generated with contacts on the bottom side of the guard ring, and when the rings abut the two contact rows end 0.17 um apart across the shared side.

## Fix

The join lines are 0.9 um apart. The reset nfets are generated without guard-ring contacts and their shared ring is tied to VSS by one via stack on the shared side. The build reports no Magic error, and `signoff run signoff/khuphase_dac.toml --only drc,lvs` passes with no KLayout or Magic violation.
