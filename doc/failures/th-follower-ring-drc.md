# DRC errors where the follower cells share a guard ring

## Failure

The first redraw of the followers as two nf 4 kit cells placed them 4.3 um apart, so that their guard rings share the bar on the axis. The bottom bars, with vias along their full length (viagb 100), left the mcon cuts of the two cells 0.17 um apart and their met1 too close (Magic: 10 errors of mcon.2 and met1.2). Moving the cells to 4.4 um apart cleared those, but the ring contacts then overlapped partly between the two subcells, which Magic rejects (4 errors).

## Fix

The cells sit 4.3 um apart, so the shared bars overlap exactly, and their bottom-bar vias cover 80 % of the bar (viagb 80), which keeps the cuts clear of the axis. Magic and KLayout report no error, and the ring is still tied to VSS through a stack at the centre of each bottom bar.
