khuphase decode_2: bin centres 16 to 23

.param first=16
.include $ROOT/benches/decode.inc
.end
