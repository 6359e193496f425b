khuphase decode_sleep: bin centres 0 to 7, first conversions after a long power-down

.param first=0 vid=0.6
.include $ROOT/benches/decode.inc

* supply steady and PD high at the operating point, the state that a long power-down leaves
.param vstart={vdd}
.end
