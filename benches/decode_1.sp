khuphase decode_1: bin centres 8 to 15

.param first=8 vid=0.6
.include $ROOT/benches/decode.inc
.end
