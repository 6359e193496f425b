khuphase_dac ratios, attenuation and top-plate offset of the array alone

.param tcyc=83.333n tedge=1n gap=2n trst=150n tsmp=190n
.param t0={tsmp} t1={tsmp+2*tcyc} t2={tsmp+4*tcyc} t3={tsmp+6*tcyc} t4={tsmp+8*tcyc}
.param t5={tsmp+10*tcyc} t6={tsmp+12*tcyc} t7={tsmp+14*tcyc} t8={tsmp+16*tcyc}

vsup vdd 0 {vdd}
vgnd vss 0 0

* held pairs through the follower output resistance
vsp sp_src 0 0.65
rsp sp_src sp 10k
vsn sn_src 0 0.55
rsn sn_src sn 10k

* reference pair at 300 mV for the first cycle of each code and 150 mV for the second, so a
* fixed top-plate offset is told apart from k; a whole cycle a level leaves the ratio settled
.param vhi=0.3 vlo=0.15
vrp rp_src 0 pulse({0.6+vhi/2} {0.6+vlo/2} {tsmp+tcyc} {tedge} {tedge} {tcyc-tedge} {2*tcyc})
vrn rn_src 0 pulse({0.6-vhi/2} {0.6-vlo/2} {tsmp+tcyc} {tedge} {tedge} {tcyc-tedge} {2*tcyc})
rrp rp_src rp 10k
rrn rn_src rn 10k

* top-plate reset level, high impedance and decoupled
vcm vcm_src 0 0.4
rcm vcm_src vcm 100k
ccm vcm 0 4p

* switch gates from the bench, each change break before make by 2 ns
* codes +1 -1 +0.7 -0.7 +0.4 -0.4 +0.2 -0.2, two cycles each from t0
vrst rst_on 0 pwl(0 {vdd} {trst} {vdd} {trst+tedge} 0)
vsmp smp_on 0 pwl(0 {vdd} {t0} {vdd} {t0+tedge} 0)
vstr_a str_on_a 0 pwl(0 0 {t0+gap} 0 {t0+gap+tedge} {vdd} {t1} {vdd} {t1+tedge} 0
+ {t3+gap} 0 {t3+gap+tedge} {vdd} {t4} {vdd} {t4+tedge} 0 {t5+gap} 0 {t5+gap+tedge} {vdd} {t6} {vdd} {t6+tedge} 0
+ {t7+gap} 0 {t7+gap+tedge} {vdd} {t8} {vdd} {t8+tedge} 0)
vcrs_a crs_on_a 0 pwl(0 0 {t1+gap} 0 {t1+gap+tedge} {vdd} {t3} {vdd} {t3+tedge} 0
+ {t4+gap} 0 {t4+gap+tedge} {vdd} {t5} {vdd} {t5+tedge} 0 {t6+gap} 0 {t6+gap+tedge} {vdd} {t7} {vdd} {t7+tedge} 0)
vstr_b str_on_b 0 pwl(0 0 {t0+gap} 0 {t0+gap+tedge} {vdd} {t1} {vdd} {t1+tedge} 0
+ {t2+gap} 0 {t2+gap+tedge} {vdd} {t3} {vdd} {t3+tedge} 0 {t5+gap} 0 {t5+gap+tedge} {vdd} {t6} {vdd} {t6+tedge} 0
+ {t7+gap} 0 {t7+gap+tedge} {vdd} {t8} {vdd} {t8+tedge} 0)
vcrs_b crs_on_b 0 pwl(0 0 {t1+gap} 0 {t1+gap+tedge} {vdd} {t2} {vdd} {t2+tedge} 0
+ {t3+gap} 0 {t3+gap+tedge} {vdd} {t5} {vdd} {t5+tedge} 0 {t6+gap} 0 {t6+gap+tedge} {vdd} {t7} {vdd} {t7+tedge} 0)
vstr_c str_on_c 0 pwl(0 0 {t0+gap} 0 {t0+gap+tedge} {vdd} {t1} {vdd} {t1+tedge} 0
+ {t2+gap} 0 {t2+gap+tedge} {vdd} {t3} {vdd} {t3+tedge} 0 {t4+gap} 0 {t4+gap+tedge} {vdd} {t5} {vdd} {t5+tedge} 0
+ {t7+gap} 0 {t7+gap+tedge} {vdd} {t8} {vdd} {t8+tedge} 0)
vcrs_c crs_on_c 0 pwl(0 0 {t1+gap} 0 {t1+gap+tedge} {vdd} {t2} {vdd} {t2+tedge} 0
+ {t3+gap} 0 {t3+gap+tedge} {vdd} {t4} {vdd} {t4+tedge} 0 {t5+gap} 0 {t5+gap+tedge} {vdd} {t7} {vdd} {t7+tedge} 0)
vstr_d str_on_d 0 pwl(0 0 {t0+gap} 0 {t0+gap+tedge} {vdd} {t1} {vdd} {t1+tedge} 0
+ {t2+gap} 0 {t2+gap+tedge} {vdd} {t3} {vdd} {t3+tedge} 0 {t4+gap} 0 {t4+gap+tedge} {vdd} {t5} {vdd} {t5+tedge} 0
+ {t6+gap} 0 {t6+gap+tedge} {vdd} {t7} {vdd} {t7+tedge} 0)
vcrs_d crs_on_d 0 pwl(0 0 {t1+gap} 0 {t1+gap+tedge} {vdd} {t2} {vdd} {t2+tedge} 0
+ {t3+gap} 0 {t3+gap+tedge} {vdd} {t4} {vdd} {t4+tedge} 0 {t5+gap} 0 {t5+gap+tedge} {vdd} {t6} {vdd} {t6+tedge} 0
+ {t7+gap} 0 {t7+gap+tedge} {vdd} {t8} {vdd} {t8+tedge} 0)

* nfet gates take the on level, pfet gates its complement, each through 1 kOhm
rrstg rst_on rstg 1k
rsmpn_a smp_on smpn_a 1k
rsmpn_b smp_on smpn_b 1k
rsmpn_c smp_on smpn_c 1k
rsmpn_d smp_on smpn_d 1k
rsmpn_e smp_on smpn_e 1k
bsmp_off smp_off 0 v = {vdd} - v(smp_on)
rsmpp_a smp_off smpp_a 1k
rsmpp_b smp_off smpp_b 1k
rsmpp_c smp_off smpp_c 1k
rsmpp_d smp_off smpp_d 1k
rsmpp_e smp_off smpp_e 1k
rstrn_a str_on_a strn_a 1k
rstrn_b str_on_b strn_b 1k
rstrn_c str_on_c strn_c 1k
rstrn_d str_on_d strn_d 1k
rstrn_e str_on_d strn_e 1k
rcrsn_a crs_on_a crsn_a 1k
rcrsn_b crs_on_b crsn_b 1k
rcrsn_c crs_on_c crsn_c 1k
rcrsn_d crs_on_d crsn_d 1k
rcrsn_e crs_on_d crsn_e 1k
bstr_off_a str_off_a 0 v = {vdd} - v(str_on_a)
bstr_off_b str_off_b 0 v = {vdd} - v(str_on_b)
bstr_off_c str_off_c 0 v = {vdd} - v(str_on_c)
bstr_off_d str_off_d 0 v = {vdd} - v(str_on_d)
bcrs_off_a crs_off_a 0 v = {vdd} - v(crs_on_a)
bcrs_off_b crs_off_b 0 v = {vdd} - v(crs_on_b)
bcrs_off_c crs_off_c 0 v = {vdd} - v(crs_on_c)
bcrs_off_d crs_off_d 0 v = {vdd} - v(crs_on_d)
rstrp_a str_off_a strp_a 1k
rstrp_b str_off_b strp_b 1k
rstrp_c str_off_c strp_c 1k
rstrp_d str_off_d strp_d 1k
rstrp_e str_off_d strp_e 1k
rcrsp_a crs_off_a crsp_a 1k
rcrsp_b crs_off_b crsp_b 1k
rcrsp_c crs_off_c crsp_c 1k
rcrsp_d crs_off_d crsp_d 1k
rcrsp_e crs_off_d crsp_e 1k

xdut vdd vss sp sn rp rn vcm rstg
+ smpn_a smpp_a strn_a strp_a crsn_a crsp_a smpn_b smpp_b strn_b strp_b crsn_b crsp_b
+ smpn_c smpp_c strn_c strp_c crsn_c crsp_c smpn_d smpp_d strn_d strp_d crsn_d crsp_d
+ smpn_e smpp_e strn_e strp_e crsn_e crsp_e topp topn khuphase_dac

* comparator input stand-in and its wiring
xcinp topp vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcinn topn vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
cwirep topp 0 5f
cwiren topn 0 5f

.save v(topp) v(topn) v(sp) v(sn) v(rp) v(rn)

.options klu

.control
set numdgt=7
tran 0.05n 1540n 0 0.05n
let bad_k = 0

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
  let when_high = 190n + code * 166.667n + 83.333n - 2n
  let when_low = 190n + code * 166.667n + 166.667n - 2n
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
  let threshold_shift_pos_deg = max(shift_07, max(shift_04, shift_02))
  let shift_m07 = abs(atan(-k_m07) - atan(0.7)) * degree
  let shift_m04 = abs(atan(-k_m04) - atan(0.4)) * degree
  let shift_m02 = abs(atan(-k_m02) - atan(0.2)) * degree
  let threshold_shift_neg_deg = max(shift_m07, max(shift_m04, shift_m02))
  let threshold_shift_deg = max(threshold_shift_pos_deg, threshold_shift_neg_deg)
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
  echo "threshold_shift_pos_deg = $&threshold_shift_pos_deg"
  echo "threshold_shift_neg_deg = $&threshold_shift_neg_deg"
else
  echo "error: top-plate or reference level not measured, no alpha, k or threshold shift"
end

.endc

.end
