# Power bench printed no figure

## Failure

The first power deck measured the supply with .meas cards while its .control section held a save line. In that case the cards see only the saved vectors, and ngspice did not accept the {vdd} parameter inside them, so the run gave no power_uw and was voided.

## Fix

Every bench that saves selected nodes measures in its .control section (meas, let and echo) on the saved vectors, and reads the supply from v(vdd) instead of the parameter. The power bench of the CI run of 2026-12-22 printed power_uw = 33.79 at tt.
