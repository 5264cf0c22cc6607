* ============================================================================
* dcc_div4_behavioural.sp     event model of the logic clock divider
* ============================================================================
* clk_logic follows ck_ref rising by 25 ps.

.subckt dcc_div4_behavioural ck_ref
+ clk_logic
+ vdd vss

* bridges
.model div4_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model div4_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=10p t_fall=10p)

* two-stage twisted ring
* Power-up state 10 puts a rising and a falling clk_logic edge within the
* first three ck_ref edges, so a reset of 1 ns reaches the logic's flops on
* both clock edges.
.model div4_flop_set d_dff(clk_delay=18p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=1)
.model div4_flop d_dff(clk_delay=18p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0)

ainput [ck_ref] [ck_ref_d] div4_adc
afirst second_n ck_ref_d NULL NULL first NULL div4_flop_set
asecond first ck_ref_d NULL NULL second second_n div4_flop
aoutput [second] [clk_logic] div4_dac

.ends dcc_div4_behavioural
