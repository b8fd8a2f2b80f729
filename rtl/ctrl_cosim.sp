.subckt ctrl_cosim
+ ckp ckn en lock bclk1 bclk2 a1 a2 q0_1 q4_1
+ q0_2 q4_2 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7
+ ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 pd lf_rst
+ acq ready sel1_0 sel1_1 sel1_2 sel1_3 th1_0 th1_1 th1_2 th1_3
+ th1_4 th1_5 th1_6 th1_7 th1_8 th1_9 th1_10 th1_11 th1_12 th1_13
+ th1_14 th1_15 upd1 sel2_0 sel2_1 sel2_2 sel2_3 th2_0 th2_1 th2_2
+ th2_3 th2_4 th2_5 th2_6 th2_7 th2_8 th2_9 th2_10 th2_11 th2_12
+ th2_13 th2_14 th2_15 upd2 vddd vss

* input bridges
* thresholds sit at half of VDDD, and the delay stands for the first gate behind each pin
* (sg13g2_nand2_1 at 50 ps slew and 5 fF). Delays here are typical; the macro runs of
* ronphase/macro.py set both from the kit's Liberty at their corner
aadc [
+ ckp ckn en lock bclk1 bclk2 a1 a2 q0_1 q4_1 q0_2
+ q4_2 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1
+ ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7
+ ] [
+ d_ckp d_ckn d_en d_lock d_bclk1 d_bclk2 d_a1 d_a2 d_q0_1 d_q4_1 d_q0_2
+ d_q4_2 d_ph1_0 d_ph1_1 d_ph1_2 d_ph1_3 d_ph1_4 d_ph1_5 d_ph1_6 d_ph1_7 d_ph2_0 d_ph2_1
+ d_ph2_2 d_ph2_3 d_ph2_4 d_ph2_5 d_ph2_6 d_ph2_7
+ ] ctrl_adc
.model ctrl_adc adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50.8p fall_delay=50.8p

* logic
* Icarus connects vector ports most significant bit first. The output delay is the
* clock-to-Q of sg13g2_dfrbpq_1 into the output xor2, and that xor2 into 10 fF
acosim [
+ d_ckp d_ckn d_en d_lock d_bclk1 d_bclk2 d_a1 d_a2 d_q0_1 d_q4_1 d_q0_2
+ d_q4_2 d_ph1_7 d_ph1_6 d_ph1_5 d_ph1_4 d_ph1_3 d_ph1_2 d_ph1_1 d_ph1_0 d_ph2_7 d_ph2_6
+ d_ph2_5 d_ph2_4 d_ph2_3 d_ph2_2 d_ph2_1 d_ph2_0
+ ] [
+ d_pd d_lf_rst d_acq d_ready d_sel1_3 d_sel1_2 d_sel1_1 d_sel1_0 d_th1_15 d_th1_14 d_th1_13
+ d_th1_12 d_th1_11 d_th1_10 d_th1_9 d_th1_8 d_th1_7 d_th1_6 d_th1_5 d_th1_4 d_th1_3 d_th1_2
+ d_th1_1 d_th1_0 d_upd1 d_sel2_3 d_sel2_2 d_sel2_1 d_sel2_0 d_th2_15 d_th2_14 d_th2_13 d_th2_12
+ d_th2_11 d_th2_10 d_th2_9 d_th2_8 d_th2_7 d_th2_6 d_th2_5 d_th2_4 d_th2_3 d_th2_2 d_th2_1
+ d_th2_0 d_upd2
+ ] null ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ronphase_ctrl.vvp"] delay=308.0p

* output bridges
* each bridge drives the complement at ideal levels, and a kit inverter on VDDD makes the
* output, so the blocks see a real driver. The inverter stands for the decode gate
adac [
+ d_pd d_lf_rst d_acq d_ready d_sel1_0 d_sel1_1 d_sel1_2 d_sel1_3 d_th1_0 d_th1_1 d_th1_2
+ d_th1_3 d_th1_4 d_th1_5 d_th1_6 d_th1_7 d_th1_8 d_th1_9 d_th1_10 d_th1_11 d_th1_12 d_th1_13
+ d_th1_14 d_th1_15 d_upd1 d_sel2_0 d_sel2_1 d_sel2_2 d_sel2_3 d_th2_0 d_th2_1 d_th2_2 d_th2_3
+ d_th2_4 d_th2_5 d_th2_6 d_th2_7 d_th2_8 d_th2_9 d_th2_10 d_th2_11 d_th2_12 d_th2_13 d_th2_14
+ d_th2_15 d_upd2
+ ] [
+ pd_b lf_rst_b acq_b ready_b sel1_0_b sel1_1_b sel1_2_b sel1_3_b th1_0_b th1_1_b th1_2_b
+ th1_3_b th1_4_b th1_5_b th1_6_b th1_7_b th1_8_b th1_9_b th1_10_b th1_11_b th1_12_b th1_13_b
+ th1_14_b th1_15_b upd1_b sel2_0_b sel2_1_b sel2_2_b sel2_3_b th2_0_b th2_1_b th2_2_b th2_3_b
+ th2_4_b th2_5_b th2_6_b th2_7_b th2_8_b th2_9_b th2_10_b th2_11_b th2_12_b th2_13_b th2_14_b
+ th2_15_b upd2_b
+ ] ctrl_dac
.model ctrl_dac dac_bridge out_low={vddd} out_high=0 out_undef={0.5*vddd} t_rise=50p t_fall=50p

* output drivers
xo_pd pd pd_b vddd vss sg13g2_inv_1
xo_lf_rst lf_rst lf_rst_b vddd vss sg13g2_inv_1
xo_acq acq acq_b vddd vss sg13g2_inv_1
xo_ready ready ready_b vddd vss sg13g2_inv_1
xo_sel1_0 sel1_0 sel1_0_b vddd vss sg13g2_inv_1
xo_sel1_1 sel1_1 sel1_1_b vddd vss sg13g2_inv_1
xo_sel1_2 sel1_2 sel1_2_b vddd vss sg13g2_inv_1
xo_sel1_3 sel1_3 sel1_3_b vddd vss sg13g2_inv_1
xo_th1_0 th1_0 th1_0_b vddd vss sg13g2_inv_1
xo_th1_1 th1_1 th1_1_b vddd vss sg13g2_inv_1
xo_th1_2 th1_2 th1_2_b vddd vss sg13g2_inv_1
xo_th1_3 th1_3 th1_3_b vddd vss sg13g2_inv_1
xo_th1_4 th1_4 th1_4_b vddd vss sg13g2_inv_1
xo_th1_5 th1_5 th1_5_b vddd vss sg13g2_inv_1
xo_th1_6 th1_6 th1_6_b vddd vss sg13g2_inv_1
xo_th1_7 th1_7 th1_7_b vddd vss sg13g2_inv_1
xo_th1_8 th1_8 th1_8_b vddd vss sg13g2_inv_1
xo_th1_9 th1_9 th1_9_b vddd vss sg13g2_inv_1
xo_th1_10 th1_10 th1_10_b vddd vss sg13g2_inv_1
xo_th1_11 th1_11 th1_11_b vddd vss sg13g2_inv_1
xo_th1_12 th1_12 th1_12_b vddd vss sg13g2_inv_1
xo_th1_13 th1_13 th1_13_b vddd vss sg13g2_inv_1
xo_th1_14 th1_14 th1_14_b vddd vss sg13g2_inv_1
xo_th1_15 th1_15 th1_15_b vddd vss sg13g2_inv_1
xo_upd1 upd1 upd1_b vddd vss sg13g2_inv_1
xo_sel2_0 sel2_0 sel2_0_b vddd vss sg13g2_inv_1
xo_sel2_1 sel2_1 sel2_1_b vddd vss sg13g2_inv_1
xo_sel2_2 sel2_2 sel2_2_b vddd vss sg13g2_inv_1
xo_sel2_3 sel2_3 sel2_3_b vddd vss sg13g2_inv_1
xo_th2_0 th2_0 th2_0_b vddd vss sg13g2_inv_1
xo_th2_1 th2_1 th2_1_b vddd vss sg13g2_inv_1
xo_th2_2 th2_2 th2_2_b vddd vss sg13g2_inv_1
xo_th2_3 th2_3 th2_3_b vddd vss sg13g2_inv_1
xo_th2_4 th2_4 th2_4_b vddd vss sg13g2_inv_1
xo_th2_5 th2_5 th2_5_b vddd vss sg13g2_inv_1
xo_th2_6 th2_6 th2_6_b vddd vss sg13g2_inv_1
xo_th2_7 th2_7 th2_7_b vddd vss sg13g2_inv_1
xo_th2_8 th2_8 th2_8_b vddd vss sg13g2_inv_1
xo_th2_9 th2_9 th2_9_b vddd vss sg13g2_inv_1
xo_th2_10 th2_10 th2_10_b vddd vss sg13g2_inv_1
xo_th2_11 th2_11 th2_11_b vddd vss sg13g2_inv_1
xo_th2_12 th2_12 th2_12_b vddd vss sg13g2_inv_1
xo_th2_13 th2_13 th2_13_b vddd vss sg13g2_inv_1
xo_th2_14 th2_14 th2_14_b vddd vss sg13g2_inv_1
xo_th2_15 th2_15 th2_15_b vddd vss sg13g2_inv_1
xo_upd2 upd2 upd2_b vddd vss sg13g2_inv_1

.ends ctrl_cosim
