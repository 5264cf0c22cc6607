* ============================================================================
* dcc_pulsegen_behavioural.sp event model of the pulse generator
* ============================================================================
* Pulses are 35 ps wide and follow their launch edge by 10 ps.

.subckt dcc_pulsegen_behavioural launch_a launch_b ck_ref tdc_arm
+ pulse pa pb strobe
+ vdd vss

* bridges
.model pulsegen_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pulsegen_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=10p t_fall=10p)

* gates
.model pulsegen_width   d_inverter(rise_delay=35p fall_delay=35p input_load=0)
.model pulsegen_narrow  d_inverter(rise_delay=20p fall_delay=20p input_load=0)
.model pulsegen_inv     d_inverter(rise_delay=1p fall_delay=1p input_load=0)
.model pulsegen_and     d_and(rise_delay=2p fall_delay=2p input_load=0)
.model pulsegen_or      d_or(rise_delay=2p fall_delay=2p input_load=0)
.model pulsegen_buffer  d_buffer(rise_delay=2p fall_delay=2p input_load=0)
.model pulsegen_flop    d_dff(clk_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0)
.model pulsegen_high    d_pullup(load=0)

* inputs
ainput [launch_a launch_b ck_ref tdc_arm] [launch_a_d launch_b_d ck_ref_d arm_d] pulsegen_adc

* section A
adelay_a launch_a_d launch_a_late_n pulsegen_width
ashot_a [launch_a_d launch_a_late_n] shot_a pulsegen_and

* section B
adelay_b launch_b_d launch_b_late_n pulsegen_width
ashot_b [launch_b_d launch_b_late_n] shot_b pulsegen_and

* tdc one-shot, cleared while disarmed
ahigh high pulsegen_high
adisarm arm_d disarm pulsegen_inv
afirst high ck_ref_d NULL disarm first NULL pulsegen_flop
asecond first ck_ref_d NULL disarm second NULL pulsegen_flop
adelay_t first first_late_n pulsegen_width
ashot_t [first first_late_n] shot_t pulsegen_and
adelay_s second second_late_n pulsegen_narrow
ashot_s [second second_late_n] strobe_d_early pulsegen_and
astrobe strobe_d_early strobe_d pulsegen_buffer

* line input and tags
amerge [shot_a shot_b shot_t] pulse_d pulsegen_or
atag_a shot_a pa_d pulsegen_buffer
atag_b shot_b pb_d pulsegen_buffer

* outputs
aoutput [pulse_d pa_d pb_d strobe_d] [pulse pa pb strobe] pulsegen_dac

.ends dcc_pulsegen_behavioural
