khuphase decode_2: bin centres 16 to 23

.param first=16 vid=0.6
.include $ROOT/benches/decode.inc
.end
