* static bin-centre phases, codes first to first+7, one a conversion, amplitude vid
* (the including deck sets first and vid)

.include $ROOT/benches/khuphase_fixture.inc

* the phase steps 150 ns before each R0, so each sample is static
bindex index 0 v = pwl(time, 0,0, 2975n,0, 2985n,1, 3975n,1, 3985n,2, 4975n,2, 4985n,3,
+ 5975n,3, 5985n,4, 6975n,4, 6985n,5, 7975n,5, 7985n,6, 8975n,6, 8985n,7, 1,7)
rindex index 0 1meg
bip ip_src 0 v = 1.2 + vid/4*cos(pi/180*(11.25*(first + v(index)) + 5.625))
bin in_src 0 v = 1.2 - vid/4*cos(pi/180*(11.25*(first + v(index)) + 5.625))
bqp qp_src 0 v = 1.2 + vid/4*sin(pi/180*(11.25*(first + v(index)) + 5.625))
bqn qn_src 0 v = 1.2 - vid/4*sin(pi/180*(11.25*(first + v(index)) + 5.625))

.options klu

.control
save v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 2n 9.95u
linearize v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata record.txt v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
