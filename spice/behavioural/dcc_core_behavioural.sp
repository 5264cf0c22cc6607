* ============================================================================
* dcc_core_behavioural.sp     event model of the corrector core
* ============================================================================
* For the behavioural loop deck only. Blocks are event models with bridges.

.include dcc_inbuf_behavioural.sp
.include dcc_pulsegen_behavioural.sp
.include dcc_coarse_line_behavioural.sp
.include dcc_fine_line_behavioural.sp
.include dcc_pass_select_behavioural.sp
.include dcc_outflop_behavioural.sp
.include dcc_bbpd_behavioural.sp
.include dcc_div4_behavioural.sp

.subckt dcc_core_behavioural clk_in rst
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
+ vdd vss

* input buffer
xinbuf clk_in q_rep far tdc_mode launch_en byp_req rst
+ ck_ref qrx launch_a launch_b hold ck_byp byp_en corr_en byp_ack
+ vdd vss dcc_inbuf_behavioural

* pulse generator
xpulsegen launch_a launch_b ck_ref tdc_arm
+ pulse pa pb strobe
+ vdd vss dcc_pulsegen_behavioural

* coarse line
xcoarse_line pulse
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11
+ strobe
+ ca cb far mid
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 tq16
+ tq17 tq18 tq19 tq20 tq21 tq22 tq23 tq24 tq25
+ vdd vss dcc_coarse_line_behavioural

* interpolator
xfine_line ca cb
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20
+ w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ evt
+ vdd vss dcc_fine_line_behavioural

* pass select
xpass_select q duty_mode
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
+ far mid strobe tdc_arm
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 tb0 tb1 tb2 tb3 tb4 tb5
+ tb6 tb7 tb8 tb9 tb10 tb11
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20
+ w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ pf0 pf1 pm0 pm1
+ vdd vss dcc_pass_select_behavioural

* toggle flop and output stages
xoutflop evt pa pb hold ck_byp byp_en corr_en
+ clk_out q q_rep
+ vdd vss dcc_outflop_behavioural

* phase detector
xbbpd qrx ck_ref clk_logic
+ pd_early
+ vdd vss dcc_bbpd_behavioural

* logic clock
xdiv4 ck_ref
+ clk_logic
+ vdd vss dcc_div4_behavioural

.ends dcc_core_behavioural
