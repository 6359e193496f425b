* khuphase fixture: supply, bias, clock, power-down, input sources and loads

.include $ROOT/netlist/khuphase.spice

.param tpd=150n period=83.333n tramp=100n vstart=0

* supply ramped from vstart, zero unless a deck starts from a steady supply
vdd vdd 0 pwl(0 {vstart} {tramp} {vdd})
iref 0 ibias 1u

* clock and power-down through 50 Ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
rpd pd_src pd 50

* mixer outputs through 10 kOhm a pin
rip ip_src ip 10k
rin in_src in 10k
rqp qp_src qp 10k
rqn qn_src qn 10k

xdut vdd 0 ip in qp qn clk ibias pd d4 d3 d2 d1 d0 valid khuphase

* output loads
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cvalid valid 0 20f
