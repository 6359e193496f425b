khuphase decode_3: bin centres 24 to 31

.param first=24 vid=0.6
.include $ROOT/benches/decode.inc
.end
