* ============================================================================
* dcc_bbpd_behavioural.sp     event model of the phase detector
* ============================================================================

.subckt dcc_bbpd_behavioural qrx ck_ref clk_logic
+ pd_early
+ vdd vss

* bridges
.model bbpd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bbpd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=10p t_fall=10p)

* gates
.model bbpd_retime_delay d_inverter(rise_delay=60p fall_delay=60p input_load=0)
.model bbpd_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0)

* inputs
ainput [qrx ck_ref clk_logic] [qrx_d ck_ref_d clk_logic_d] bbpd_adc

* race
* qrx still high at the ck_ref edge means qrx rose first. The result holds
* for a full input period.
arace qrx_d ck_ref_d NULL NULL race NULL bbpd_flop

* retime 60 ps after clk_logic falls
aretime_clock clk_logic_d retime_clock bbpd_retime_delay
aretime race retime_clock NULL NULL pd_early_d NULL bbpd_flop

* outputs
aoutput [pd_early_d] [pd_early] bbpd_dac

.ends dcc_bbpd_behavioural
