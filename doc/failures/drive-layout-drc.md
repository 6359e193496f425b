# DRC errors in the first drawn DAC drive

## Failure

The first build of `layout/khuphase_dac_drive.tcl` left 709 errors in Magic's rules. With 0.88 um between the nfet and pfet diffusions of a column, the two gate contacts of the column came 0.115 um apart (licon.2, mcon.2). In the phase cells a gate-pad via1 sat 0.035 um from the facing drain-pad via, and a drain strap that overlapped the kit cell's drain strip by 0.1 um left a met1 corner below the minimum width.

## Fix

The diffusions are 1.0 um apart with poly, li and met1 filled between the two gate pads. Gate pads fed over met1 carry no via1, and drain straps overlap the drain strips by 0.2 um. Magic and KLayout report no error.
