* comp_trip: comparator trip point by DC bisection of the differential input, from both sides

.param cm=0.45 vprior=-30m vtrial=0
.param tcycle=83.333n tfirst=300n tgap={2*tcycle} tstep={tfirst+tcycle/2+10n}

vsup vdd 0 {vdd}
vgnd vss 0 0

* bias from its own cell
ibias 0 ibias 1u
vpd pd 0 0
xbias vdd vss ibias pd vbn vbp vcm khuphase_bias

* first decision at the prior input, then a step to the trial input, through 10 kOhm a pin
vsrcp srcp 0 pwl(0 {cm+vprior/2} {tstep} {cm+vprior/2} {tstep+1n} {cm+vtrial/2})
vsrcn srcn 0 pwl(0 {cm-vprior/2} {tstep} {cm-vprior/2} {tstep+1n} {cm-vtrial/2})
rsrcp srcp inp 10k
rsrcn srcn inn 10k

* top-plate stand-in, 0.6 pF a side, and the wire to it
xplatep inp vss sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1
xplaten inn vss sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1
cwirep inp vss 10f
cwiren inn vss 10f

* two strobes two cycles apart: the input settles through 10 kOhm and 0.6 pF in 27 time
* constants, far below the resolution
* strobe and enable through 50 Ohm, 1 ns edges
vstrobe strobedrv 0 pulse(0 {vdd} {tfirst} 1n 1n {tcycle/2-1n} {tgap})
venable endrv 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
rstrobe strobedrv strobe 50
renable endrv en 50

xdut vdd vss inp inn strobe en vbp out khuphase_comp

* logic input stand-in, one small gate
xloadn outb out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xloadp outb out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* no node table at each of the trials' operating points
.options noinit

.options klu

.control
save v(vdd) v(inp) v(inn) v(out)
let period = 83.333e-9
* out is read once the strobe has fallen and the SR latch holds the decision, because a
* decision that ends near the strobe's fall would be caught halfway at an earlier read
let tfirstread = 300e-9 + period/2 + 6e-9
let tdecide = 300e-9 + 2*period
let tlastread = tdecide + period/2 + 6e-9
let tend = tlastread + 1e-9
set tfirstvalue = "$&tfirstread"
set tdecidevalue = "$&tdecide"
set tlastvalue = "$&tlastread"
set tendvalue = "$&tend"

* window ends, prior input and the width at which the bisection stops (V)
set lowedge = -0.01
set highedge = 0.01
set prior = 0.03
set resolution = 1e-5
set failed = 0
set trials = 0

* from below the prior decision is low, from above it is high
foreach priorhigh 0 1
  if $failed eq 0
    if $priorhigh eq 0
      alterparam vprior = -$prior
      set side = below
    else
      alterparam vprior = $prior
      set side = above
    end
    set low = $lowedge
    set high = $highedge
    let span = $highedge - $lowedge
    set width = "$&span"

    * the two window ends first, then halve the window until it is narrower than the resolution
    set step = 0
    while $failed eq 0 & $width gt $resolution
      set value = $low
      if $step eq 1
        set value = $high
      end
      if $step gt 1
        let middle = ($low + $high)/2
        set value = "$&middle"
      end
      alterparam vtrial = $value
      reset
      tran 0.2n $tendvalue
      let count = $trials + 1
      set trials = "$&count"

      * both decisions must be clean logic levels, the first on the prior side
      let vhalf = v(vdd)[0]/2
      let vlowlimit = 0.1*v(vdd)[0]
      let vhighlimit = 0.9*v(vdd)[0]
      let vprior = -1
      let vdecision = -1
      let vinp = -1
      let vinn = -1
      meas tran vprior find v(out) at=$tfirstvalue
      meas tran vdecision find v(out) at=$tlastvalue
      meas tran vinp find v(inp) at=$tdecidevalue
      meas tran vinn find v(inn) at=$tdecidevalue
      let outmax = -1
      let outmin = -1
      meas tran outmax max v(out) from=$tdecidevalue to=$tlastvalue
      meas tran outmin min v(out) from=$tdecidevalue to=$tlastvalue
      if vprior < -0.5 | vdecision < -0.5 | vinp < -0.5 | vinn < -0.5 | outmax < -0.5 | outmin < -0.5
        echo "comp_trip: a measure failed in trial $trials ($side, $value V)"
        set failed = 1
      end
      if $failed eq 0
        let priorclean = (vprior lt vlowlimit) | (vprior gt vhighlimit)
        let decisionclean = (vdecision lt vlowlimit) | (vdecision gt vhighlimit)
        let priorright = (vprior gt vhalf) eq $priorhigh
        let settled = abs(vinp - vinn - ($value)) lt 0.1*$resolution
        if priorclean eq 0 | decisionclean eq 0
          echo "comp_trip: no clean logic level in trial $trials ($side, $value V)"
          set failed = 1
        end
        if priorright eq 0
          echo "comp_trip: the prior decision was wrong in trial $trials ($side)"
          set failed = 1
        end
        * a decision that keeps the prior level must not swing out to the other one on the way,
        * as out does when the set and the reset gate both fire
        let kept = (vdecision gt vhalf) eq $priorhigh
        let pulsed = kept & (($priorhigh eq 0 & outmax gt vhighlimit) | ($priorhigh eq 1 & outmin lt vlowlimit))
        if pulsed eq 1
          echo "comp_trip: out swung to the other level during the decision in trial $trials ($side, $value V)"
          set failed = 1
        end
        if settled eq 0
          echo "comp_trip: the input had not settled in trial $trials ($side, $value V)"
          set failed = 1
        end
      end

      if $failed eq 0
        let decidedhigh = vdecision gt vhalf
        if $step eq 0 & decidedhigh eq 1
          echo "comp_trip: decided high at the low window end ($side, $low V)"
          set failed = 1
        end
        if $step eq 1 & decidedhigh eq 0
          echo "comp_trip: decided low at the high window end ($side, $high V)"
          set failed = 1
        end
        if $step gt 1
          if decidedhigh eq 1
            set high = $value
          else
            set low = $value
          end
          let span = $high - $low
          set width = "$&span"
        end
      end
      let next = $step + 1
      set step = "$&next"
      destroy all
    end

    if $failed eq 0
      let trip = ($low + $high)/2
      if $priorhigh eq 0
        set tripbelow = "$&trip"
      else
        set tripabove = "$&trip"
      end
    end
  end
end

if $failed eq 0
  let trip_below_mv = 1000*$tripbelow
  let trip_above_mv = 1000*$tripabove
  let hysteresis_mv = trip_below_mv - trip_above_mv
  let offset_mv = (trip_below_mv + trip_above_mv)/2
  let systematic_mv = abs(offset_mv)
  let trials = $trials
  print trip_below_mv trip_above_mv hysteresis_mv offset_mv systematic_mv trials
else
  echo "comp_trip: error, no trip point"
end
.endc

.end
