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

.csparam supply={vdd}
.options klu reltol=2e-3

.control
save v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
save v(xdut.stb0) v(xdut.stb1) v(xdut.stb2) v(xdut.stb3)
save v(xdut.xcore.ihp) v(xdut.xcore.ihn) v(xdut.xcore.qhp) v(xdut.xcore.qhn)
save v(xdut.xcore.tip) v(xdut.xcore.tin) v(xdut.xcore.tqp) v(xdut.xcore.tqn)
tran 10n 9.95u

* smallest comparator input as each strobe starts to rise, eight conversions of six strobes
let input0 = v(xdut.xcore.ihp) - v(xdut.xcore.ihn)
let input1 = v(xdut.xcore.qhp) - v(xdut.xcore.qhn)
let input2 = v(xdut.xcore.tip) - v(xdut.xcore.tin)
let input3 = v(xdut.xcore.tqp) - v(xdut.xcore.tqn)
let start = 0.1 * supply
let margin = 10
let strobes = 0
foreach k 0 1 2 3
  let high = v(xdut.stb$k) gt start
  let points = length(high)
  let edges = mean((high[1,points-1] - high[0,points-2]) gt 0.5) * (points - 1) + 0.5
  let n = 1
  while n lt edges
    let tedge = -1
    meas tran tedge when v(xdut.stb$k)=$&start rise=$&n
    if tedge le 0
      echo "error: strobe $k edge $&n not found"
    end
    meas tran level find input$k at=$&tedge
    if abs(level) lt margin
      let margin = abs(level)
    end
    let strobes = strobes + 1
    let n = n + 1
  end
end
let strobes_seen = strobes
echo "strobes_seen = $&strobes_seen"
if strobes eq 48
  let margin_mv = 1000 * margin
  echo "margin_mv = $&margin_mv"
else
  echo "error: $&strobes_seen strobe edges in place of 48, no margin_mv"
end

linearize v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata record.txt v(valid) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
