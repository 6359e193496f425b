* khuphase analog core

.subckt khuphase_core VDD VSS IP IN QP QN IBIAS PD TRACK TH_EN CMP_EN DAC_RST DAC_SMP
+ XI4 XI3 XI2 XI1 XI0 XQ4 XQ3 XQ2 XQ1 XQ0 STB3 STB2 STB1 STB0 CMP3 CMP2 CMP1 CMP0

* bias
xbias VDD VSS IBIAS PD VBN VBP VCM khuphase_bias

* track-and-holds
xthi VDD VSS IP IN TRACK TH_EN VBN IHP IHN khuphase_th
xthq VDD VSS QP QN TRACK TH_EN VBN QHP QHN khuphase_th

* each DAC samples its own channel against the other's held pair
xdrvi VDD VSS DAC_RST DAC_SMP XI4 XI3 XI2 XI1 XI0 ri smpn_i smpp_i
+ strn_ai strp_ai crsn_ai crsp_ai strn_bi strp_bi crsn_bi crsp_bi strn_ci strp_ci crsn_ci crsp_ci
+ strn_di strp_di crsn_di crsp_di strn_ei strp_ei crsn_ei crsp_ei khuphase_dac_drive
xdaci VDD VSS IHP IHN QHP QHN VCM ri
+ smpn_i smpp_i strn_ai strp_ai crsn_ai crsp_ai smpn_i smpp_i strn_bi strp_bi crsn_bi crsp_bi
+ smpn_i smpp_i strn_ci strp_ci crsn_ci crsp_ci smpn_i smpp_i strn_di strp_di crsn_di crsp_di
+ smpn_i smpp_i strn_ei strp_ei crsn_ei crsp_ei TIP TIN khuphase_dac

xdrvq VDD VSS DAC_RST DAC_SMP XQ4 XQ3 XQ2 XQ1 XQ0 rq smpn_q smpp_q
+ strn_aq strp_aq crsn_aq crsp_aq strn_bq strp_bq crsn_bq crsp_bq strn_cq strp_cq crsn_cq crsp_cq
+ strn_dq strp_dq crsn_dq crsp_dq strn_eq strp_eq crsn_eq crsp_eq khuphase_dac_drive
xdacq VDD VSS QHP QHN IHP IHN VCM rq
+ smpn_q smpp_q strn_aq strp_aq crsn_aq crsp_aq smpn_q smpp_q strn_bq strp_bq crsn_bq crsp_bq
+ smpn_q smpp_q strn_cq strp_cq crsn_cq crsp_cq smpn_q smpp_q strn_dq strp_dq crsn_dq crsp_dq
+ smpn_q smpp_q strn_eq strp_eq crsn_eq crsp_eq TQP TQN khuphase_dac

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
