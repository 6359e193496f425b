khuphase_dac ratios, attenuation and break before make

.param tcyc=83.333n tedge=1n trst=150n tsmp=190n
.param tend={tsmp+8*tcyc}
.csparam vsup_level={vdd}

vsup vdd 0 {vdd}
vgnd vss 0 0

* held pairs through the follower output resistance
vsp sp_src 0 0.65
rsp sp_src sp 10k
vsn sn_src 0 0.55
rsn sn_src sn 10k
rrp rp_src rp 10k
rrn rn_src rn 10k

* top-plate reset level, high impedance and decoupled
vcm vcm_src 0 0.4
rcm vcm_src vcm 100k
ccm vcm 0 4p

* controls from the logic
vrst rst_src 0 pwl(0 {vdd} {trst} {vdd} {trst+tedge} 0 {tend} 0 {tend+tedge} {vdd})
rrst rst_src rst 1k
vsmp smp_src 0 pwl(0 {vdd} {tsmp} {vdd} {tsmp+tedge} 0 {tend} 0 {tend+tedge} {vdd})
rsmp smp_src smp 1k

* codes +1 -1 +0.7 -0.7 +0.4 -0.4 +0.2 -0.2, one cycle each, X back to zero with SMP
.param t1={tsmp+1*tcyc} t2={tsmp+2*tcyc} t3={tsmp+3*tcyc} t4={tsmp+4*tcyc}
.param t5={tsmp+5*tcyc} t6={tsmp+6*tcyc} t7={tsmp+7*tcyc}
vx0 x0_src 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t3} {vdd} {t3+tedge} 0 {t4} 0 {t4+tedge} {vdd}
+ {t5} {vdd} {t5+tedge} 0 {t6} 0 {t6+tedge} {vdd} {t7} {vdd} {t7+tedge} 0)
vx1 x1_src 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {vdd}
+ {t5} {vdd} {t5+tedge} 0 {t6} 0 {t6+tedge} {vdd} {t7} {vdd} {t7+tedge} 0)
vx2 x2_src 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {vdd}
+ {t4} {vdd} {t4+tedge} 0 {t5} 0 {t5+tedge} {vdd} {t7} {vdd} {t7+tedge} 0)
vx3 x3_src 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {vdd}
+ {t4} {vdd} {t4+tedge} 0 {t5} 0 {t5+tedge} {vdd} {t6} {vdd} {t6+tedge} 0 {t7} 0 {t7+tedge} {vdd}
+ {tend} {vdd} {tend+tedge} 0)
vx4 x4_src 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {vdd}
+ {t4} {vdd} {t4+tedge} 0 {t5} 0 {t5+tedge} {vdd} {t6} {vdd} {t6+tedge} 0 {t7} 0 {t7+tedge} {vdd}
+ {tend} {vdd} {tend+tedge} 0)
* reference pair at 300 mV in the first half of each code and 150 mV in the second, so a
* fixed top-plate offset can be told apart from k
.param vhi=0.3 vlo=0.15
vrp rp_src 0 pulse({0.6+vhi/2} {0.6+vlo/2} {tsmp+tcyc/2} {tedge} {tedge} {tcyc/2-tedge} {tcyc})
vrn rn_src 0 pulse({0.6-vhi/2} {0.6-vlo/2} {tsmp+tcyc/2} {tedge} {tedge} {tcyc/2-tedge} {tcyc})

rx0 x0_src x0 1k
rx1 x1_src x1 1k
rx2 x2_src x2 1k
rx3 x3_src x3 1k
rx4 x4_src x4 1k

xdrive vdd vss rst smp x4 x3 x2 x1 x0 rstg
+ smpn_a smpp_a strn_a strp_a crsn_a crsp_a smpn_b smpp_b strn_b strp_b crsn_b crsp_b
+ smpn_c smpp_c strn_c strp_c crsn_c crsp_c smpn_d smpp_d strn_d strp_d crsn_d crsp_d
+ smpn_e smpp_e strn_e strp_e crsn_e crsp_e khuphase_dac_drive
xdut vdd vss sp sn rp rn vcm rstg
+ smpn_a smpp_a strn_a strp_a crsn_a crsp_a smpn_b smpp_b strn_b strp_b crsn_b crsp_b
+ smpn_c smpp_c strn_c strp_c crsn_c crsp_c smpn_d smpp_d strn_d strp_d crsn_d crsp_d
+ smpn_e smpp_e strn_e strp_e crsn_e crsp_e topp topn khuphase_dac

* comparator input stand-in and its wiring
xcinp topp vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcinn topn vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
cwirep topp 0 5f
cwiren topn 0 5f

.save v(topp) v(topn) v(sp) v(sn) v(rp) v(rn) i(vsup)
.save v(smpn_a) v(smpp_a) v(strn_a) v(strp_a) v(crsn_a) v(crsp_a)
.save v(smpn_b) v(smpp_b) v(strn_b) v(strp_b) v(crsn_b) v(crsp_b)
.save v(smpn_c) v(smpp_c) v(strn_c) v(strp_c) v(crsn_c) v(crsp_c)
.save v(smpn_d) v(smpp_d) v(strn_d) v(strp_d) v(crsn_d) v(crsp_d)
.save v(smpn_e) v(smpp_e) v(strn_e) v(strp_e) v(crsn_e) v(crsp_e)

.control
set numdgt=7
tran 0.05n 950n 0 0.05n
let bad_k = 0
let bad_gap = 0

* sampled difference, just before the reset opens
let vsig = v(sp) - v(sn)
let vdiff = v(topp) - v(topn)
let vrefd = v(rp) - v(rn)
let vs = 1e3
meas tran vs find vsig at=149n
if abs(vs) gt 10
  let bad_k = bad_k + 1
end

* top-plate difference and reference at both reference levels of each code, 2 ns before the
* level changes; a failed meas keeps its old value, so each one starts from an impossible level
let vd_high = vector(8)
let vd_low = vector(8)
let vref_high = vector(8)
let vref_low = vector(8)
let code = 0
while code < 8
  let when_high = 190n + code * 83.333n + 41.667n - 2n
  let when_low = 190n + code * 83.333n + 83.333n - 2n
  let probe_high = 1e3
  let probe_low = 1e3
  let reference_high = 1e3
  let reference_low = 1e3
  meas tran probe_high find vdiff at=$&when_high
  meas tran probe_low find vdiff at=$&when_low
  meas tran reference_high find vrefd at=$&when_high
  meas tran reference_low find vrefd at=$&when_low
  if abs(probe_high) gt 10 or abs(probe_low) gt 10
    let bad_k = bad_k + 1
  end
  if abs(reference_high) gt 10 or abs(reference_low) gt 10
    let bad_k = bad_k + 1
  end
  let vd_high[code] = probe_high
  let vd_low[code] = probe_low
  let vref_high[code] = reference_high
  let vref_low[code] = reference_low
  let code = code + 1
end

* the slope against the reference is alpha k, free of any fixed top-plate offset
if bad_k eq 0
  let slope = (vd_high - vd_low) / (vref_high - vref_low)
  let alpha = (slope[0] - slope[1]) / 2
  let k = slope / alpha
  let offset = vd_high - alpha * (k * vref_high - vs)
  let k_p10 = k[0]
  let k_m10 = k[1]
  let k_p07 = k[2]
  let k_m07 = k[3]
  let k_p04 = k[4]
  let k_m04 = k[5]
  let k_p02 = k[6]
  let k_m02 = k[7]
  let top_offset_mv = mean(offset) * 1e3
  let top_offset_spread_mv = (vecmax(offset) - vecmin(offset)) * 1e3
  let degree = 180 / 3.14159265358979
  let shift_07 = abs(atan(k_p07) - atan(0.7)) * degree
  let shift_04 = abs(atan(k_p04) - atan(0.4)) * degree
  let shift_02 = abs(atan(k_p02) - atan(0.2)) * degree
  let threshold_shift_deg = max(shift_07, max(shift_04, shift_02))
  let shift_m07 = abs(atan(-k_m07) - atan(0.7)) * degree
  let shift_m04 = abs(atan(-k_m04) - atan(0.4)) * degree
  let shift_m02 = abs(atan(-k_m02) - atan(0.2)) * degree
  let threshold_shift_neg_deg = max(shift_m07, max(shift_m04, shift_m02))
  echo "alpha = $&alpha"
  echo "k_p10 = $&k_p10"
  echo "k_m10 = $&k_m10"
  echo "k_p07 = $&k_p07"
  echo "k_m07 = $&k_m07"
  echo "k_p04 = $&k_p04"
  echo "k_m04 = $&k_m04"
  echo "k_p02 = $&k_p02"
  echo "k_m02 = $&k_m02"
  echo "top_offset_mv = $&top_offset_mv"
  echo "top_offset_spread_mv = $&top_offset_spread_mv"
  echo "threshold_shift_deg = $&threshold_shift_deg"
  echo "threshold_shift_neg_deg = $&threshold_shift_neg_deg"
else
  echo "error: top-plate or reference level not measured, no alpha, k or threshold shift"
end

* break before make
* a switch counts as conducting once its nfet gate is above 0.3 V or its pfet gate below
* VDD - 0.3 V, which is past threshold for any channel level in this bench (0.45 to 0.75 V)
let pon = vsup_level - 0.3
let gap_min = 1
let overlap = 0
let expected = vector(5)
let expected[0] = 8
let expected[1] = 8
let expected[2] = 8
let expected[3] = 9
let expected[4] = 9
let group = 0
foreach g a b c d e
  let son = (v(smpn_$g) gt 0.3) or (v(smpp_$g) lt pon)
  let ton = (v(strn_$g) gt 0.3) or (v(strp_$g) lt pon)
  let con = (v(crsn_$g) gt 0.3) or (v(crsp_$g) lt pon)
  let both = son * ton + son * con + ton * con
  let both_time = -1
  meas tran both_time integ both from=0 to=950n
  if both_time lt 0
    let bad_gap = bad_gap + 1
  end
  let overlap = overlap + both_time
  let alloff = not (son or ton or con)
  let points = length(alloff)
  let rising = alloff[1,points-1] - alloff[0,points-2]
  let pulses = mean(rising gt 0.5) * length(rising)
  let wanted = expected[group]
  echo "group $g: $&pulses break-before-make gaps, $&wanted expected"
  if pulses ne wanted
    let bad_gap = bad_gap + 1
  end
  let n = 1
  while n le pulses
    let gap = -1
    meas tran gap trig alloff val=0.5 rise=$&n targ alloff val=0.5 fall=$&n
    if gap lt 0
      let bad_gap = bad_gap + 1
    end
    if gap lt gap_min
      let gap_min = gap
    end
    let n = n + 1
  end
  let group = group + 1
end

* any overlap is reported as its total time, negative
if overlap gt 0
  let bbm_gap_ns = -overlap * 1e9
  echo "bbm_gap_ns = $&bbm_gap_ns"
else
  if bad_gap eq 0
    let bbm_gap_ns = gap_min * 1e9
    echo "bbm_gap_ns = $&bbm_gap_ns"
  else
    echo "error: break-before-make gaps not as expected, no bbm_gap_ns"
  end
end

* driver supply, quiet current and energy over the sequence
meas tran idd_quiet avg i(vsup) from=660n to=688n
meas tran charge integ i(vsup) from=0 to=950n
let idd_quiet_na = -idd_quiet * 1e9
let drive_energy_pj = -charge * vsup_level * 1e12
echo "idd_quiet_na = $&idd_quiet_na"
echo "drive_energy_pj = $&drive_energy_pj"
.endc

.end
