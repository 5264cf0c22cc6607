galdutylock behavioural loop at 3.2 GHz and 20 % input duty
* ============================================================================
* loop_behavioural.sp         closed loop on event models of the blocks
* ============================================================================
* Presets sit 6 steps either side of the lock code of the event line (105).
* Logic node lists follow the bit order given in the d_cosim wrapper.

.include $ROOT/spice/behavioural/dcc_core_behavioural.sp
.option method=trap

* supply
Vdd vdd 0 {vdd}

* input clock, 20 % duty
Vsource source 0 pulse(0 {vdd} 50p 10p 10p 52.5p 312.5p)
Xclock 0 vdd source clk_in BUFx4_ASAP7_75t_R

* reset
Vreset rst 0 pwl(0 {vdd} 1n {vdd} 1.01n 0)

* core
Xcore clk_in rst
+ fall_ta0 fall_ta1 fall_ta2 fall_ta3 fall_ta4 fall_ta5 fall_ta6 fall_ta7
+ fall_ta8 fall_ta9 fall_ta10 fall_ta11 fall_tb0 fall_tb1 fall_tb2 fall_tb3
+ fall_tb4 fall_tb5 fall_tb6 fall_tb7 fall_tb8 fall_tb9 fall_tb10 fall_tb11
+ fall_w0 fall_w1 fall_w2 fall_w3 fall_w4 fall_w5 fall_w6 fall_w7 fall_w8
+ fall_w9 fall_w10 fall_w11 fall_w12 fall_w13 fall_w14 fall_w15 fall_w16
+ fall_w17 fall_w18 fall_w19 fall_w20 fall_w21 fall_w22 fall_w23 fall_w24
+ fall_w25 fall_w26 fall_w27 fall_w28 fall_w29 fall_w30 fall_w31
+ rise_ta0 rise_ta1 rise_ta2 rise_ta3 rise_ta4 rise_ta5 rise_ta6 rise_ta7
+ rise_ta8 rise_ta9 rise_ta10 rise_ta11 rise_tb0 rise_tb1 rise_tb2 rise_tb3
+ rise_tb4 rise_tb5 rise_tb6 rise_tb7 rise_tb8 rise_tb9 rise_tb10 rise_tb11
+ rise_w0 rise_w1 rise_w2 rise_w3 rise_w4 rise_w5 rise_w6 rise_w7 rise_w8
+ rise_w9 rise_w10 rise_w11 rise_w12 rise_w13 rise_w14 rise_w15 rise_w16
+ rise_w17 rise_w18 rise_w19 rise_w20 rise_w21 rise_w22 rise_w23 rise_w24
+ rise_w25 rise_w26 rise_w27 rise_w28 rise_w29 rise_w30 rise_w31
+ duty_mode launch_en tdc_mode tdc_arm byp_req
+ clk_out clk_logic pd_early byp_ack
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 tq16
+ tq17 tq18 tq19 tq20 tq21 tq22 tq23 tq24 tq25
+ pf0 pf1 pm0 pm1
+ vdd 0 dcc_core_behavioural
Cload clk_out 0 {20f*kc}

* logic
.model logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/dcc_logic.vvp" "+preset_enable=1"
+ "+preset_fall=99" "+preset_rise=111" "+start_step=8"] delay=1e-12
alogic [
+ clk_logic_d rst_d pd_early_d byp_ack_d tq0_d tq1_d tq2_d tq3_d tq4_d tq5_d
+ tq6_d tq7_d tq8_d tq9_d tq10_d tq11_d tq12_d tq13_d tq14_d tq15_d tq16_d
+ tq17_d tq18_d tq19_d tq20_d tq21_d tq22_d tq23_d tq24_d tq25_d pf0_d pf1_d
+ pm0_d pm1_d ]
+ [
+ fall_ta0_d fall_ta1_d fall_ta2_d fall_ta3_d fall_ta4_d fall_ta5_d
+ fall_ta6_d fall_ta7_d fall_ta8_d fall_ta9_d fall_ta10_d fall_ta11_d
+ fall_tb0_d fall_tb1_d fall_tb2_d fall_tb3_d fall_tb4_d fall_tb5_d
+ fall_tb6_d fall_tb7_d fall_tb8_d fall_tb9_d fall_tb10_d fall_tb11_d
+ fall_w0_d fall_w1_d fall_w2_d fall_w3_d fall_w4_d fall_w5_d fall_w6_d
+ fall_w7_d fall_w8_d fall_w9_d fall_w10_d fall_w11_d fall_w12_d fall_w13_d
+ fall_w14_d fall_w15_d fall_w16_d fall_w17_d fall_w18_d fall_w19_d
+ fall_w20_d fall_w21_d fall_w22_d fall_w23_d fall_w24_d fall_w25_d
+ fall_w26_d fall_w27_d fall_w28_d fall_w29_d fall_w30_d fall_w31_d
+ rise_ta0_d rise_ta1_d rise_ta2_d rise_ta3_d rise_ta4_d rise_ta5_d
+ rise_ta6_d rise_ta7_d rise_ta8_d rise_ta9_d rise_ta10_d rise_ta11_d
+ rise_tb0_d rise_tb1_d rise_tb2_d rise_tb3_d rise_tb4_d rise_tb5_d
+ rise_tb6_d rise_tb7_d rise_tb8_d rise_tb9_d rise_tb10_d rise_tb11_d
+ rise_w0_d rise_w1_d rise_w2_d rise_w3_d rise_w4_d rise_w5_d rise_w6_d
+ rise_w7_d rise_w8_d rise_w9_d rise_w10_d rise_w11_d rise_w12_d rise_w13_d
+ rise_w14_d rise_w15_d rise_w16_d rise_w17_d rise_w18_d rise_w19_d
+ rise_w20_d rise_w21_d rise_w22_d rise_w23_d rise_w24_d rise_w25_d
+ rise_w26_d rise_w27_d rise_w28_d rise_w29_d rise_w30_d rise_w31_d
+ duty_mode_d launch_en_d tdc_mode_d tdc_arm_d byp_req_d lock_d
+ out_of_range_d ]
+ logic

* bridges
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=10p t_fall=10p)
alogic_in [
+ clk_logic rst pd_early byp_ack tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10
+ tq11 tq12 tq13 tq14 tq15 tq16 tq17 tq18 tq19 tq20 tq21 tq22 tq23 tq24 tq25
+ pf0 pf1 pm0 pm1 ]
+ [
+ clk_logic_d rst_d pd_early_d byp_ack_d tq0_d tq1_d tq2_d tq3_d tq4_d tq5_d
+ tq6_d tq7_d tq8_d tq9_d tq10_d tq11_d tq12_d tq13_d tq14_d tq15_d tq16_d
+ tq17_d tq18_d tq19_d tq20_d tq21_d tq22_d tq23_d tq24_d tq25_d pf0_d pf1_d
+ pm0_d pm1_d ]
+ to_logic
alogic_out [
+ fall_ta0_d fall_ta1_d fall_ta2_d fall_ta3_d fall_ta4_d fall_ta5_d
+ fall_ta6_d fall_ta7_d fall_ta8_d fall_ta9_d fall_ta10_d fall_ta11_d
+ fall_tb0_d fall_tb1_d fall_tb2_d fall_tb3_d fall_tb4_d fall_tb5_d
+ fall_tb6_d fall_tb7_d fall_tb8_d fall_tb9_d fall_tb10_d fall_tb11_d
+ fall_w0_d fall_w1_d fall_w2_d fall_w3_d fall_w4_d fall_w5_d fall_w6_d
+ fall_w7_d fall_w8_d fall_w9_d fall_w10_d fall_w11_d fall_w12_d fall_w13_d
+ fall_w14_d fall_w15_d fall_w16_d fall_w17_d fall_w18_d fall_w19_d
+ fall_w20_d fall_w21_d fall_w22_d fall_w23_d fall_w24_d fall_w25_d
+ fall_w26_d fall_w27_d fall_w28_d fall_w29_d fall_w30_d fall_w31_d
+ rise_ta0_d rise_ta1_d rise_ta2_d rise_ta3_d rise_ta4_d rise_ta5_d
+ rise_ta6_d rise_ta7_d rise_ta8_d rise_ta9_d rise_ta10_d rise_ta11_d
+ rise_tb0_d rise_tb1_d rise_tb2_d rise_tb3_d rise_tb4_d rise_tb5_d
+ rise_tb6_d rise_tb7_d rise_tb8_d rise_tb9_d rise_tb10_d rise_tb11_d
+ rise_w0_d rise_w1_d rise_w2_d rise_w3_d rise_w4_d rise_w5_d rise_w6_d
+ rise_w7_d rise_w8_d rise_w9_d rise_w10_d rise_w11_d rise_w12_d rise_w13_d
+ rise_w14_d rise_w15_d rise_w16_d rise_w17_d rise_w18_d rise_w19_d
+ rise_w20_d rise_w21_d rise_w22_d rise_w23_d rise_w24_d rise_w25_d
+ rise_w26_d rise_w27_d rise_w28_d rise_w29_d rise_w30_d rise_w31_d
+ duty_mode_d launch_en_d tdc_mode_d tdc_arm_d byp_req_d lock_d
+ out_of_range_d ]
+ [
+ fall_ta0_drive fall_ta1_drive fall_ta2_drive fall_ta3_drive fall_ta4_drive
+ fall_ta5_drive fall_ta6_drive fall_ta7_drive fall_ta8_drive fall_ta9_drive
+ fall_ta10_drive fall_ta11_drive fall_tb0_drive fall_tb1_drive
+ fall_tb2_drive fall_tb3_drive fall_tb4_drive fall_tb5_drive fall_tb6_drive
+ fall_tb7_drive fall_tb8_drive fall_tb9_drive fall_tb10_drive
+ fall_tb11_drive fall_w0_drive fall_w1_drive fall_w2_drive fall_w3_drive
+ fall_w4_drive fall_w5_drive fall_w6_drive fall_w7_drive fall_w8_drive
+ fall_w9_drive fall_w10_drive fall_w11_drive fall_w12_drive fall_w13_drive
+ fall_w14_drive fall_w15_drive fall_w16_drive fall_w17_drive fall_w18_drive
+ fall_w19_drive fall_w20_drive fall_w21_drive fall_w22_drive fall_w23_drive
+ fall_w24_drive fall_w25_drive fall_w26_drive fall_w27_drive fall_w28_drive
+ fall_w29_drive fall_w30_drive fall_w31_drive rise_ta0_drive rise_ta1_drive
+ rise_ta2_drive rise_ta3_drive rise_ta4_drive rise_ta5_drive rise_ta6_drive
+ rise_ta7_drive rise_ta8_drive rise_ta9_drive rise_ta10_drive
+ rise_ta11_drive rise_tb0_drive rise_tb1_drive rise_tb2_drive rise_tb3_drive
+ rise_tb4_drive rise_tb5_drive rise_tb6_drive rise_tb7_drive rise_tb8_drive
+ rise_tb9_drive rise_tb10_drive rise_tb11_drive rise_w0_drive rise_w1_drive
+ rise_w2_drive rise_w3_drive rise_w4_drive rise_w5_drive rise_w6_drive
+ rise_w7_drive rise_w8_drive rise_w9_drive rise_w10_drive rise_w11_drive
+ rise_w12_drive rise_w13_drive rise_w14_drive rise_w15_drive rise_w16_drive
+ rise_w17_drive rise_w18_drive rise_w19_drive rise_w20_drive rise_w21_drive
+ rise_w22_drive rise_w23_drive rise_w24_drive rise_w25_drive rise_w26_drive
+ rise_w27_drive rise_w28_drive rise_w29_drive rise_w30_drive rise_w31_drive
+ duty_mode_drive launch_en_drive tdc_mode_drive tdc_arm_drive byp_req_drive
+ lock out_of_range ]
+ from_logic

* logic drive, the output resistance of the kit's INVx1
Rfall_ta0 fall_ta0_drive fall_ta0 {5.9k*kr}
Rfall_ta1 fall_ta1_drive fall_ta1 {5.9k*kr}
Rfall_ta2 fall_ta2_drive fall_ta2 {5.9k*kr}
Rfall_ta3 fall_ta3_drive fall_ta3 {5.9k*kr}
Rfall_ta4 fall_ta4_drive fall_ta4 {5.9k*kr}
Rfall_ta5 fall_ta5_drive fall_ta5 {5.9k*kr}
Rfall_ta6 fall_ta6_drive fall_ta6 {5.9k*kr}
Rfall_ta7 fall_ta7_drive fall_ta7 {5.9k*kr}
Rfall_ta8 fall_ta8_drive fall_ta8 {5.9k*kr}
Rfall_ta9 fall_ta9_drive fall_ta9 {5.9k*kr}
Rfall_ta10 fall_ta10_drive fall_ta10 {5.9k*kr}
Rfall_ta11 fall_ta11_drive fall_ta11 {5.9k*kr}
Rfall_tb0 fall_tb0_drive fall_tb0 {5.9k*kr}
Rfall_tb1 fall_tb1_drive fall_tb1 {5.9k*kr}
Rfall_tb2 fall_tb2_drive fall_tb2 {5.9k*kr}
Rfall_tb3 fall_tb3_drive fall_tb3 {5.9k*kr}
Rfall_tb4 fall_tb4_drive fall_tb4 {5.9k*kr}
Rfall_tb5 fall_tb5_drive fall_tb5 {5.9k*kr}
Rfall_tb6 fall_tb6_drive fall_tb6 {5.9k*kr}
Rfall_tb7 fall_tb7_drive fall_tb7 {5.9k*kr}
Rfall_tb8 fall_tb8_drive fall_tb8 {5.9k*kr}
Rfall_tb9 fall_tb9_drive fall_tb9 {5.9k*kr}
Rfall_tb10 fall_tb10_drive fall_tb10 {5.9k*kr}
Rfall_tb11 fall_tb11_drive fall_tb11 {5.9k*kr}
Rfall_w0 fall_w0_drive fall_w0 {5.9k*kr}
Rfall_w1 fall_w1_drive fall_w1 {5.9k*kr}
Rfall_w2 fall_w2_drive fall_w2 {5.9k*kr}
Rfall_w3 fall_w3_drive fall_w3 {5.9k*kr}
Rfall_w4 fall_w4_drive fall_w4 {5.9k*kr}
Rfall_w5 fall_w5_drive fall_w5 {5.9k*kr}
Rfall_w6 fall_w6_drive fall_w6 {5.9k*kr}
Rfall_w7 fall_w7_drive fall_w7 {5.9k*kr}
Rfall_w8 fall_w8_drive fall_w8 {5.9k*kr}
Rfall_w9 fall_w9_drive fall_w9 {5.9k*kr}
Rfall_w10 fall_w10_drive fall_w10 {5.9k*kr}
Rfall_w11 fall_w11_drive fall_w11 {5.9k*kr}
Rfall_w12 fall_w12_drive fall_w12 {5.9k*kr}
Rfall_w13 fall_w13_drive fall_w13 {5.9k*kr}
Rfall_w14 fall_w14_drive fall_w14 {5.9k*kr}
Rfall_w15 fall_w15_drive fall_w15 {5.9k*kr}
Rfall_w16 fall_w16_drive fall_w16 {5.9k*kr}
Rfall_w17 fall_w17_drive fall_w17 {5.9k*kr}
Rfall_w18 fall_w18_drive fall_w18 {5.9k*kr}
Rfall_w19 fall_w19_drive fall_w19 {5.9k*kr}
Rfall_w20 fall_w20_drive fall_w20 {5.9k*kr}
Rfall_w21 fall_w21_drive fall_w21 {5.9k*kr}
Rfall_w22 fall_w22_drive fall_w22 {5.9k*kr}
Rfall_w23 fall_w23_drive fall_w23 {5.9k*kr}
Rfall_w24 fall_w24_drive fall_w24 {5.9k*kr}
Rfall_w25 fall_w25_drive fall_w25 {5.9k*kr}
Rfall_w26 fall_w26_drive fall_w26 {5.9k*kr}
Rfall_w27 fall_w27_drive fall_w27 {5.9k*kr}
Rfall_w28 fall_w28_drive fall_w28 {5.9k*kr}
Rfall_w29 fall_w29_drive fall_w29 {5.9k*kr}
Rfall_w30 fall_w30_drive fall_w30 {5.9k*kr}
Rfall_w31 fall_w31_drive fall_w31 {5.9k*kr}
Rrise_ta0 rise_ta0_drive rise_ta0 {5.9k*kr}
Rrise_ta1 rise_ta1_drive rise_ta1 {5.9k*kr}
Rrise_ta2 rise_ta2_drive rise_ta2 {5.9k*kr}
Rrise_ta3 rise_ta3_drive rise_ta3 {5.9k*kr}
Rrise_ta4 rise_ta4_drive rise_ta4 {5.9k*kr}
Rrise_ta5 rise_ta5_drive rise_ta5 {5.9k*kr}
Rrise_ta6 rise_ta6_drive rise_ta6 {5.9k*kr}
Rrise_ta7 rise_ta7_drive rise_ta7 {5.9k*kr}
Rrise_ta8 rise_ta8_drive rise_ta8 {5.9k*kr}
Rrise_ta9 rise_ta9_drive rise_ta9 {5.9k*kr}
Rrise_ta10 rise_ta10_drive rise_ta10 {5.9k*kr}
Rrise_ta11 rise_ta11_drive rise_ta11 {5.9k*kr}
Rrise_tb0 rise_tb0_drive rise_tb0 {5.9k*kr}
Rrise_tb1 rise_tb1_drive rise_tb1 {5.9k*kr}
Rrise_tb2 rise_tb2_drive rise_tb2 {5.9k*kr}
Rrise_tb3 rise_tb3_drive rise_tb3 {5.9k*kr}
Rrise_tb4 rise_tb4_drive rise_tb4 {5.9k*kr}
Rrise_tb5 rise_tb5_drive rise_tb5 {5.9k*kr}
Rrise_tb6 rise_tb6_drive rise_tb6 {5.9k*kr}
Rrise_tb7 rise_tb7_drive rise_tb7 {5.9k*kr}
Rrise_tb8 rise_tb8_drive rise_tb8 {5.9k*kr}
Rrise_tb9 rise_tb9_drive rise_tb9 {5.9k*kr}
Rrise_tb10 rise_tb10_drive rise_tb10 {5.9k*kr}
Rrise_tb11 rise_tb11_drive rise_tb11 {5.9k*kr}
Rrise_w0 rise_w0_drive rise_w0 {5.9k*kr}
Rrise_w1 rise_w1_drive rise_w1 {5.9k*kr}
Rrise_w2 rise_w2_drive rise_w2 {5.9k*kr}
Rrise_w3 rise_w3_drive rise_w3 {5.9k*kr}
Rrise_w4 rise_w4_drive rise_w4 {5.9k*kr}
Rrise_w5 rise_w5_drive rise_w5 {5.9k*kr}
Rrise_w6 rise_w6_drive rise_w6 {5.9k*kr}
Rrise_w7 rise_w7_drive rise_w7 {5.9k*kr}
Rrise_w8 rise_w8_drive rise_w8 {5.9k*kr}
Rrise_w9 rise_w9_drive rise_w9 {5.9k*kr}
Rrise_w10 rise_w10_drive rise_w10 {5.9k*kr}
Rrise_w11 rise_w11_drive rise_w11 {5.9k*kr}
Rrise_w12 rise_w12_drive rise_w12 {5.9k*kr}
Rrise_w13 rise_w13_drive rise_w13 {5.9k*kr}
Rrise_w14 rise_w14_drive rise_w14 {5.9k*kr}
Rrise_w15 rise_w15_drive rise_w15 {5.9k*kr}
Rrise_w16 rise_w16_drive rise_w16 {5.9k*kr}
Rrise_w17 rise_w17_drive rise_w17 {5.9k*kr}
Rrise_w18 rise_w18_drive rise_w18 {5.9k*kr}
Rrise_w19 rise_w19_drive rise_w19 {5.9k*kr}
Rrise_w20 rise_w20_drive rise_w20 {5.9k*kr}
Rrise_w21 rise_w21_drive rise_w21 {5.9k*kr}
Rrise_w22 rise_w22_drive rise_w22 {5.9k*kr}
Rrise_w23 rise_w23_drive rise_w23 {5.9k*kr}
Rrise_w24 rise_w24_drive rise_w24 {5.9k*kr}
Rrise_w25 rise_w25_drive rise_w25 {5.9k*kr}
Rrise_w26 rise_w26_drive rise_w26 {5.9k*kr}
Rrise_w27 rise_w27_drive rise_w27 {5.9k*kr}
Rrise_w28 rise_w28_drive rise_w28 {5.9k*kr}
Rrise_w29 rise_w29_drive rise_w29 {5.9k*kr}
Rrise_w30 rise_w30_drive rise_w30 {5.9k*kr}
Rrise_w31 rise_w31_drive rise_w31 {5.9k*kr}
Rduty_mode duty_mode_drive duty_mode {5.9k*kr}
Rlaunch_en launch_en_drive launch_en {5.9k*kr}
Rtdc_mode tdc_mode_drive tdc_mode {5.9k*kr}
Rtdc_arm tdc_arm_drive tdc_arm {5.9k*kr}
Rbyp_req byp_req_drive byp_req {5.9k*kr}

.control
set num_threads=1
save clk_in clk_out lock
* The delay code model samples its input once per print step, so the
* 0.25 ps print step is also the resolution of the event line.
tran 0.25p 46n

* figures from benches' shared script, over the last 32 input cycles
wrdata loop_waves.txt v(clk_in) v(clk_out) v(lock)
.endc

.end
