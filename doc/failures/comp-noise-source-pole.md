# Comparator noise referred through the source's pole

## Failure

With comp_noise integrating the input-referred spectrum up to gm/(4C), and the comparator's tail at its full current after the redraw, the locked comp_noise row read 1.056 to 1.129 mVrms over the three corners against its 1.0 mVrms (CI run on a clean clone of 324b966). The spectrum was referred to the source behind the bench's 10 kOhm, and that resistor with the 0.6 pF plate stand-in forms a pole near 26 MHz. Above it the gain from the source falls, so the input-referred density rose from 53 nV/rtHz to 130 nV/rtHz at 63 MHz, inside the 80 to 100 MHz noise bandwidth, although none of that rise is the comparator's.

## Fix

The ac input sits between the plate and the comparator's pin (a 0 V source with its ac magnitude), so the noise is referred to the comparator's own input, which in the converter is the DAC top plate. The density is then flat near 47 to 50 nV/rtHz up to 100 MHz at ff_hot, and the estimate reads 0.440, 0.380 and 0.493 mVrms at tt, ss_cold and ff_hot (`signoff sim signoff/khuphase_comp.toml comp_noise` on commit 324b966 with this deck).
