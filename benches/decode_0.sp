khuphase decode_0: bin centres 0 to 7

.param first=0 vid=0.6
.include $ROOT/benches/decode.inc
.end
