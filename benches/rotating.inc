* phasor rotating nine bins a conversion, centred on bin phi0 at the sampling edge ts0

.param phase_q={phi0 - 360*fin*ts0}
vip ip_src 0 sin(1.2 {vid/4} {fin} 0 0 {phase_q + 90})
vin in_src 0 sin(1.2 {vid/4} {fin} 0 0 {phase_q + 270})
vqp qp_src 0 sin(1.2 {vid/4} {fin} 0 0 {phase_q})
vqn qn_src 0 sin(1.2 {vid/4} {fin} 0 0 {phase_q + 180})
