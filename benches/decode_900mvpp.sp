khuphase decode_900mvpp: bin centres 0 to 7 at 900 mVpp

* octant 0 at the top of the input range: at R6 the DAC_Q step from k=-1 to
* k=+0.4 makes the low I follower sink the most charge where its sink has the
* least headroom (second review of the plan, case 1)
.param first=0 vid=0.9
.include $ROOT/benches/decode.inc
.end
