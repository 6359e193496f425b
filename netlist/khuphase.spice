* khuphase, analog core and conversion control

.include khuphase_core.spice

.subckt khuphase VDD VSS IP IN QP QN CLK IBIAS PD D4 D3 D2 D1 D0 VALID

xcore VDD VSS IP IN QP QN IBIAS PD TRACK TH_EN CMP_EN DAC_RST DAC_SMP
+ XI4 XI3 XI2 XI1 XI0 XQ4 XQ3 XQ2 XQ1 XQ0 STB3 STB2 STB1 STB0 CMP3 CMP2 CMP1 CMP0 khuphase_core

* logic inputs
abridge_in [CLK PD CMP3 CMP2 CMP1 CMP0] [clk_d pd_d cmp3_d cmp2_d cmp1_d cmp0_d] khuphase_to_logic
.model khuphase_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* control, with the delay of a few standard cells
actrl [clk_d pd_d cmp3_d cmp2_d cmp1_d cmp0_d]
+ [track_d th_en_d cmp_en_d dac_rst_d dac_smp_d xi4_d xi3_d xi2_d xi1_d xi0_d xq4_d xq3_d xq2_d xq1_d xq0_d
+ stb3_d stb2_d stb1_d stb0_d d4_d d3_d d2_d d1_d d0_d valid_d] khuphase_ctrl
.model khuphase_ctrl d_cosim simulation="$ROOT/build/cosim/khuphase_ctrl_cosim.so" delay=300p

* logic outputs, each driving one cell's input inverter
abridge_out [track_d th_en_d cmp_en_d dac_rst_d dac_smp_d xi4_d xi3_d xi2_d xi1_d xi0_d xq4_d xq3_d xq2_d xq1_d xq0_d
+ stb3_d stb2_d stb1_d stb0_d d4_d d3_d d2_d d1_d d0_d valid_d]
+ [TRACK TH_EN CMP_EN DAC_RST DAC_SMP XI4 XI3 XI2 XI1 XI0 XQ4 XQ3 XQ2 XQ1 XQ0
+ STB3 STB2 STB1 STB0 D4 D3 D2 D1 D0 VALID] khuphase_from_logic
.model khuphase_from_logic dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=200p t_fall=200p

* estimated pin loads
cw_clk CLK VSS 20f
cw_pd PD VSS 20f

.ends khuphase
