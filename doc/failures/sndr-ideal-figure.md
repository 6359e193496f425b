# Ideal quantizer figure of the SNDR script

## Failure

The SNDR script's tests were first written to read an ideal 5-bit phase quantizer at 31.4 dB within 0.1 dB, the figure in the specification. On the specified tone (0.95 pi cos, 127 cycles in 2048 points) the script reads 31.138 dB, centred on 0 or on 180 degrees, so both cases failed.

31.42 dB is 6.02 N + 1.76 dB less 0.45 dB for the 0.95 pi amplitude, which assumes a rounding noise of LSB^2/12. For a tone of about 15 codes of amplitude the rounding error is not uniform, and its power is 0.33 dB above LSB^2/12. Three separate calculations give the same figure: the script (31.138 dB), a quantizer and FFT written apart from it (31.1382 dB), and one cycle sampled 65,536 times with no FFT (31.14 dB, test ideal-5). The same formula predicts 6.02 dB less at half amplitude, and the script reads 5.16 dB less, because the 8-code tone's rounding noise sits 0.56 dB below LSB^2/12.

## Fix

None in the script. The tests hold the exact figure to 0.05 dB (ideal-3 to ideal-5), and the two cases that hold 31.4 within 0.1 dB stay in as listed misses in `tests/misses`, which `tests/all.tcl` prints and does not count as failures.
