* ============================================================================
* dcc_inbuf_behavioural.sp    event model of the input buffer
* ============================================================================
* Fixed delays, analog port to analog port: 8 ps for ck_ref, qrx, launch_a,
* launch_b and ck_byp. Every bridge adds 1 ps in and half of a 10 ps edge out.

.subckt dcc_inbuf_behavioural clk_in q_rep far tdc_mode launch_en byp_req rst
+ ck_ref qrx launch_a launch_b hold ck_byp byp_en corr_en byp_ack
+ vdd vss

* bridges
.model inbuf_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model inbuf_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=10p t_fall=10p)

* gates
.model inbuf_buffer   d_buffer(rise_delay=2p fall_delay=2p input_load=0)
.model inbuf_inverter d_inverter(rise_delay=2p fall_delay=2p input_load=0)
.model inbuf_fast_inv d_inverter(rise_delay=1p fall_delay=1p input_load=0)
.model inbuf_and      d_and(rise_delay=2p fall_delay=2p input_load=0)
.model inbuf_fast_and d_and(rise_delay=1p fall_delay=1p input_load=0)
.model inbuf_fast_nor d_nor(rise_delay=1p fall_delay=1p input_load=0)
.model inbuf_fast_or  d_or(rise_delay=1p fall_delay=1p input_load=0)
.model inbuf_latch    d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0)
.model inbuf_flop     d_dff(clk_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0)
.model inbuf_flop_set d_dff(clk_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=1)

* inputs
ainput [clk_in q_rep far tdc_mode launch_en byp_req rst]
+ [clock_d replica_d far_d tdc_d enable_d request_d reset_d] inbuf_adc

* receivers
areceive_ref clock_d ck_ref_d inbuf_buffer
areceive_rep replica_d qrx_d inbuf_buffer
abypass_clock clock_d ck_byp_d inbuf_buffer

* launch gate, transparent while ck_ref is low
aclock_low clock_d clock_n inbuf_fast_inv
agate_latch enable_d clock_n NULL NULL enable_latched NULL inbuf_latch
ahold enable_latched hold_d inbuf_inverter
alaunch_a [clock_d enable_latched] launch_a_d inbuf_and

* relaunch select
anormal_term [replica_d tdc_d] normal_term inbuf_fast_nor
atdc_term [far_d tdc_d] tdc_term inbuf_fast_and
alaunch_b [normal_term tdc_term] launch_b_d inbuf_fast_or

* bypass enable, changes while ck_ref is low
arequest_low request_d request_n inbuf_fast_inv
acorrect_low corr_en_d corr_en_n inbuf_fast_inv
abypass_want [request_d corr_en_n] bypass_want inbuf_and
abypass_sync bypass_want clock_n reset_d NULL bypass_sync NULL inbuf_flop_set
abypass_flop bypass_sync clock_n reset_d NULL byp_en_d NULL inbuf_flop_set

* corrected enable, changes while q_rep is low
areplica_low replica_d replica_n inbuf_fast_inv
abypass_low byp_en_d byp_en_n inbuf_fast_inv
acorrect_want [request_n byp_en_n] correct_want inbuf_and
acorrect_sync correct_want replica_n NULL reset_d correct_sync NULL inbuf_flop
acorrect_flop correct_sync replica_n NULL reset_d corr_en_d NULL inbuf_flop
aacknowledge byp_en_d byp_ack_d inbuf_buffer

* outputs
aoutput [ck_ref_d qrx_d launch_a_d launch_b_d hold_d ck_byp_d byp_en_d corr_en_d byp_ack_d]
+ [ck_ref qrx launch_a launch_b hold ck_byp byp_en corr_en byp_ack] inbuf_dac

.ends dcc_inbuf_behavioural
