* comp_tail: comparator tail current over the bias cell's VBP reference, design ratio 3

.param cm=0.45

vsup vdd 0 {vdd}
vgnd vss 0 0

* bias from its own cell
ibias 0 ibias 1u
vpd pd 0 pwl(0 0 1.5u 0 1.501u {vdd})
xbias vdd vss ibias pd vbn vbp vcm khuphase_bias

* reference alone: a second bias cell with IBIAS grounded and its VBP held at the first one's
* With MN3 and the clamp off, the diode MP1 is the only device that feeds its VBP node, so the
* holding source carries exactly the reference current at the working VBP.
ehold vbphold 0 vbp 0 1
vref vbphold vbpref 0
xref vdd vss vss pd refvbn vbpref refvcm khuphase_bias

* the comparator precharging at the input common mode, once a strobe has set its latch
* Its supply current is read at 1.4 us, and again at 3.9 us after power-down has taken VBP to VDD,
* so that their difference is the tail current without the logic's leakage. Disabling the comparator
* does not serve, because the enable switch's leakage would then flow on through the tail.
* A DC operating point cannot serve, because it leaves the SR latch at its metastable point.
vsrcp inp 0 {cm+5m}
vsrcn inn 0 {cm-5m}
vstrobe strobe 0 pulse(0 {vdd} 100n 1n 1n 40n 10u)
venable en 0 {vdd}
vsupcomp vddcomp 0 {vdd}
xdut vddcomp vss inp inn strobe en vbp out khuphase_comp

* gear, because trapezoidal ringing on the decoupling capacitors moves branch currents by up to 10 %
.options klu method=gear

.control
save i(vsupcomp) i(vref) v(ibias) v(out)
tran 1n 4u
let on_a = 1
let off_a = 1
let ref_a = 1
let bias_v = -1
meas tran on_a find i(vsupcomp) at=1.4u
meas tran off_a find i(vsupcomp) at=3.9u
meas tran ref_a find i(vref) at=1.4u
meas tran bias_v find v(ibias) at=1.4u
let tail_ua = 1e6*(off_a - on_a)
let ref_ua = -1e6*ref_a
let in_ua = 1 - bias_v/10

* M5 is W=12 against MP1's W=4, both L=2
if ref_ua > 0.01 & tail_ua > 0.01 & bias_v > 0
  let tail_ratio = tail_ua/ref_ua
  let tail_ratio_err_pct = 100*abs(tail_ratio/3 - 1)
  let ref_ratio = ref_ua/in_ua
  print tail_ua
  print ref_ua
  print ref_ratio
  print tail_ratio
  print tail_ratio_err_pct
else
  echo "error: no current in the tail or the reference"
end
.endc

.end
