.subckt ulltick VDD VSS PD CLK RST_N START STOP CODE0 CODE1 CODE2 CODE3 CODE4 DONE READY OVF

* ANALOG BLOCKS
xbias VDD VSS PD itotal gpos gpos gneg gneg bias_core
xlinebias VDD VSS PD itotal gpos gneg ibias gline gline line_bias
xline VDD VSS PD arm START ibias launched
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ delay_line
xsampler VDD VSS arm STOP
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ hit
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ sampler

* WIRES BETWEEN THE BLOCKS
* The line sits on the sampler, each tap port on its flip-flop's D column, so the taps cross
* no wire between the blocks. tdc_ctrl (107.5 um square) sits under the sampler's left part,
* its top edge from x = 7 to 114 um of the sampler's frame, between the launch flop at the
* line's input end and the stop flop under the sampler's middle. Each wire is met2 or met3 at
* 0.1 fF/um, and a synchroniser or capture flop input adds 1.7 fF.
Cwlaunched launched VSS 14.7f $ 130 um, launch flop to the synchroniser
Cwhit hit VSS 12.7f $ 110 um, stop flop to the synchroniser
Cwarm arm VSS 26f $ 120 um to the launch flop and 140 um to the stop flop
Cwq0 q0 VSS 3.2f $ 15 um
Cwq1 q1 VSS 3.2f $ 15 um
Cwq2 q2 VSS 3.2f $ 15 um
Cwq3 q3 VSS 3.2f $ 15 um
Cwq4 q4 VSS 3.2f $ 15 um
Cwq5 q5 VSS 3.2f $ 15 um
Cwq6 q6 VSS 3.2f $ 15 um
Cwq7 q7 VSS 3.2f $ 15 um
Cwq8 q8 VSS 3.2f $ 15 um
Cwq9 q9 VSS 3.2f $ 15 um
Cwq10 q10 VSS 3.2f $ 15 um
Cwq11 q11 VSS 3.2f $ 15 um
Cwq12 q12 VSS 3.5f $ 18 um
Cwq13 q13 VSS 4.5f $ 28 um
Cwq14 q14 VSS 5.4f $ 37 um
Cwq15 q15 VSS 6.3f $ 46 um
Cwq16 q16 VSS 7.2f $ 55 um
Cwq17 q17 VSS 8.1f $ 64 um
Cwq18 q18 VSS 9.1f $ 74 um
Cwq19 q19 VSS 10.0f $ 83 um
Cwq20 q20 VSS 10.9f $ 92 um
Cwq21 q21 VSS 11.8f $ 101 um
Cwq22 q22 VSS 12.7f $ 110 um
Cwq23 q23 VSS 13.7f $ 120 um
Cwq24 q24 VSS 14.6f $ 129 um
Cwq25 q25 VSS 15.5f $ 138 um
Cwq26 q26 VSS 16.4f $ 147 um
Cwq27 q27 VSS 17.3f $ 156 um
Cwq28 q28 VSS 18.3f $ 166 um
Cwq29 q29 VSS 19.2f $ 175 um
Cwq30 q30 VSS 20.1f $ 184 um
Cwq31 q31 VSS 21.0f $ 193 um

* CONVERSION CONTROL
* The vector order follows the ports of tdc_ctrl_cosim, MSB first.
ainputs [CLK RST_N PD launched hit
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [dclk drst_n dpd dlaunched dhit
+ dq31 dq30 dq29 dq28 dq27 dq26 dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ to_logic
acontrol [dclk drst_n dpd dlaunched dhit
+ dq31 dq30 dq29 dq28 dq27 dq26 dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [darm dcode4 dcode3 dcode2 dcode1 dcode0 ddone dready dovf]
+ tdc_ctrl
aoutputs [darm dcode4 dcode3 dcode2 dcode1 dcode0 ddone dready dovf]
+ [arm_logic code4_logic code3_logic code2_logic code1_logic code0_logic done_logic ready_logic ovf_logic]
+ to_analog

* Thresholds sit at mid-supply with no undefined band, because an X on CLK would
* clock the logic twice. The d_cosim delay stands for the clock-to-Q of the
* synthesised flops, and every bridge delay is set, since XSPICE defaults to 1 ns.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model tdc_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tdc_ctrl.vvp"] delay=300p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* OUTPUT BUFFERS
xbuf_arm arm_logic VSS VSS VDD VDD arm sky130_fd_sc_hd__buf_2
xbuf_code0 code0_logic VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_logic VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
xbuf_code2 code2_logic VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
xbuf_code3 code3_logic VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
xbuf_code4 code4_logic VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
xbuf_done done_logic VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
xbuf_ready ready_logic VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
xbuf_ovf ovf_logic VSS VSS VDD VDD OVF sky130_fd_sc_hd__buf_2

.ends ulltick
