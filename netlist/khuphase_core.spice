* khuphase analog core

.subckt khuphase_core VDD VSS IP IN QP QN IBIAS PD TRACK TH_EN CMP_EN DAC_RST DAC_SMP
+ XI4 XI3 XI2 XI1 XI0 XQ4 XQ3 XQ2 XQ1 XQ0 STB3 STB2 STB1 STB0 CMP3 CMP2 CMP1 CMP0

* bias
xbias VDD VSS IBIAS PD VBN VBP VCM khuphase_bias

* track-and-holds
xthi VDD VSS IP IN TRACK TH_EN VBN IHP IHN khuphase_th
xthq VDD VSS QP QN TRACK TH_EN VBN QHP QHN khuphase_th

* each DAC samples its own channel against the other's held pair
xdaci VDD VSS IHP IHN QHP QHN VCM DAC_RST DAC_SMP XI4 XI3 XI2 XI1 XI0 TIP TIN khuphase_dac
xdacq VDD VSS QHP QHN IHP IHN VCM DAC_RST DAC_SMP XQ4 XQ3 XQ2 XQ1 XQ0 TQP TQN khuphase_dac

* comparators: I>0, Q>0, k*Q>I, k*I>Q
xci1 VDD VSS IHP IHN STB0 CMP_EN VBP CMP0 khuphase_comp
xcq1 VDD VSS QHP QHN STB1 CMP_EN VBP CMP1 khuphase_comp
xci2 VDD VSS TIP TIN STB2 CMP_EN VBP CMP2 khuphase_comp
xcq2 VDD VSS TQP TQN STB3 CMP_EN VBP CMP3 khuphase_comp

* estimated wire loads between the blocks
cw_ihp IHP VSS 25f
cw_ihn IHN VSS 25f
cw_qhp QHP VSS 25f
cw_qhn QHN VSS 25f
cw_tip TIP VSS 10f
cw_tin TIN VSS 10f
cw_tqp TQP VSS 10f
cw_tqn TQN VSS 10f

.ends khuphase_core
