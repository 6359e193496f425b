* comp_noise: comparator input noise estimated from .noise at the decision point

.param cm=0.45

vsup vdd 0 {vdd}
vgnd vss 0 0

* bias from its own cell
ibias 0 ibias 1u
vpd pd 0 0
xbias vdd vss ibias pd vbn vbp vcm khuphase_bias

* equal inputs through 10 kOhm a pin, kept silent because the source's noise is not the comparator's
vsrcp srcp 0 dc {cm}
vsrcn srcn 0 dc {cm}
rsrcp srcp platep 10k noisy=0
rsrcn srcn platen 10k noisy=0

* top-plate stand-in, 0.6 pF a side, and the wire to it
xplatep platep vss sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1
xplaten platen vss sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1
cwirep platep vss 10f
cwiren platen vss 10f

* the ac input sits between the plate and the pin, so the noise is referred to the comparator's own
* input; referred to the sources it would be divided by the 10 kOhm and plate pole near 26 MHz
vpinp platep inp dc 0 ac 0.5
vpinn platen inn dc 0 ac 0.5 180

* strobe held high so the precharge switch is open, enable high
vstrobe strobedrv 0 dc {vdd}
venable endrv 0 dc {vdd}
rstrobe strobedrv strobe 50
renable endrv en 50

xdut vdd vss inp inn strobe en vbp out khuphase_comp

* differential test current into the latch nodes, off except when the node capacitance is measured
iinjp 0 xdut.xp dc 0 ac 0
iinjn 0 xdut.xn dc 0 ac 0 180

* logic input stand-in, one small gate
xloadn outb out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xloadp outb out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.options sparse
.nodeset v(xdut.xp)=0.6 v(xdut.xn)=0.6

.control
op
let split_mv = 1000*abs(v(xdut.xp) - v(xdut.xn))
print split_mv

* gain from the differential input at 1 kHz
ac lin 1 1k 1k
let gain = abs((v(xdut.xp) - v(xdut.xn))/(v(inp) - v(inn)))
set gainvalue = "$&gain"

* node admittance from the test current alone, at 1 kHz and 300 MHz
alter vpinp acmag=0
alter vpinn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
ac lin 1 1k 1k
let ylow = abs(2/(v(xdut.xp) - v(xdut.xn)))
set ylowvalue = "$&ylow"
ac lin 1 300meg 300meg
let cap = imag(2/(v(xdut.xp) - v(xdut.xn)))/(2*pi*300e6)
set capvalue = "$&cap"

* noise of the latch nodes referred to the input at each frequency, so the gain's roll-off
* below gm/(4C) is counted
alter iinjp acmag=0
alter iinjn acmag=0
alter vpinp acmag=0.5
noise v(xdut.xp, xdut.xn) vpinp dec 50 1k 100g
setplot previous
wrdata noise.txt inoise_spectrum

let gain_lf = $gainvalue
let pair_gm_s = $gainvalue*$ylowvalue
let latch_cap_f = $capvalue
print gain_lf pair_gm_s latch_cap_f
.endc

.end
