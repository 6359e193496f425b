khuphase_dac_drive break before make and drive energy, on the DAC array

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
vrp rp_src 0 0.75
vrn rn_src 0 0.45

rx0 x0_src x0 1k
rx1 x1_src x1 1k
rx2 x2_src x2 1k
rx3 x3_src x3 1k
rx4 x4_src x4 1k

xdrive vdd vss rst smp x4 x3 x2 x1 x0 rstg smpn smpp
+ strn_a strp_a crsn_a crsp_a strn_b strp_b crsn_b crsp_b strn_c strp_c crsn_c crsp_c
+ strn_d strp_d crsn_d crsp_d strn_e strp_e crsn_e crsp_e khuphase_dac_drive
xdut vdd vss sp sn rp rn vcm rstg
+ smpn smpp strn_a strp_a crsn_a crsp_a smpn smpp strn_b strp_b crsn_b crsp_b
+ smpn smpp strn_c strp_c crsn_c crsp_c smpn smpp strn_d strp_d crsn_d crsp_d
+ smpn smpp strn_e strp_e crsn_e crsp_e topp topn khuphase_dac

* comparator input stand-in and its wiring
xcinp topp vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcinn topn vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
cwirep topp 0 5f
cwiren topn 0 5f

.save v(topp) v(topn) i(vsup)
.save v(smpn) v(smpp)
.save v(strn_a) v(strp_a) v(crsn_a) v(crsp_a) v(strn_b) v(strp_b) v(crsn_b) v(crsp_b)
.save v(strn_c) v(strp_c) v(crsn_c) v(crsp_c) v(strn_d) v(strp_d) v(crsn_d) v(crsp_d)
.save v(strn_e) v(strp_e) v(crsn_e) v(crsp_e)

.options klu

.control
set numdgt=7
tran 0.05n 950n 0 0.05n
let bad_gap = 0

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
  let son = (v(smpn) gt 0.3) or (v(smpp) lt pon)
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
