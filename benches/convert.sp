khuphase convert: phasor rotating nine bins a conversion, 600 mVpp

.include $ROOT/benches/khuphase_fixture.inc

* the first sampling edge (R4) falls at ts0, where the phase is the centre of bin 3
.param vid=0.6 fin=281.25k ts0=2458.33n phi0=39.375
.param phase_q={phi0 - 360*fin*ts0}
vip ip_src 0 sin(1.2 {vid/4} {fin} 0 0 {phase_q + 90})
vin in_src 0 sin(1.2 {vid/4} {fin} 0 0 {phase_q + 270})
vqp qp_src 0 sin(1.2 {vid/4} {fin} 0 0 {phase_q})
vqn qn_src 0 sin(1.2 {vid/4} {fin} 0 0 {phase_q + 180})

.control
save v(valid) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.track)
tran 2n 9.95u
meas tran tsample when v(xdut.track)={vdd/2} fall=1
let sample_first = tsample * 1e9
echo "sample_edge_ns = $&sample_first"
linearize v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata record.txt v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
