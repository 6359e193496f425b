# Comparator trip bench read mid-swing

## Failure

The first comp_trip read OUT just before the strobe fell. In one trial the SR latch was still changing state there (1.56 V on a 1.8 V supply), and the check that every decision is a clean logic level voided the run.

## Fix

OUT is read 6 ns after the strobe falls, when the SR latch holds the decision. A run in which OUT swings to the opposite level after a decision is voided as well, which is how the latch-load fault, whose set and reset gates both fire at every strobe, is caught.
