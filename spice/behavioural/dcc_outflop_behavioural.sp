* ============================================================================
* dcc_outflop_behavioural.sp  event model of the toggle flop and output
* ============================================================================
* q follows evt by 12 ps, clk_out and q_rep follow q by 10 ps.

.subckt dcc_outflop_behavioural evt pa pb hold ck_byp byp_en corr_en
+ clk_out q q_rep
+ vdd vss

* bridges
.model outflop_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model outflop_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=10p t_fall=10p)

* gates
.model outflop_inverter d_inverter(rise_delay=1p fall_delay=1p input_load=0)
.model outflop_fast_and d_and(rise_delay=1p fall_delay=1p input_load=0)
.model outflop_fast_or  d_or(rise_delay=1p fall_delay=1p input_load=0)
.model outflop_and      d_and(rise_delay=5p fall_delay=5p input_load=0)
.model outflop_or       d_or(rise_delay=5p fall_delay=5p input_load=0)
.model outflop_stage    d_buffer(rise_delay=10p fall_delay=10p input_load=0)
.model outflop_high     d_pullup(load=0)
.model outflop_tag      d_srlatch(sr_delay=1p enable_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0)
.model outflop_toggle   d_dff(clk_delay=5p set_delay=5p reset_delay=5p
+ rise_delay=1p fall_delay=1p ic=1)

* inputs
ainput [evt pa pb hold ck_byp byp_en corr_en]
+ [evt_d pa_d pb_d hold_d ck_byp_d byp_en_d corr_en_d] outflop_adc

* pass tag, set by pass 2 and cleared by pass 1 or hold
ahigh high outflop_high
ahold_n hold_d hold_n outflop_inverter
atag_set [pb_d hold_n] tag_set outflop_fast_and
atag_clear [pa_d hold_d] tag_clear outflop_fast_or
atag tag_set tag_clear high NULL NULL tag NULL outflop_tag

* toggle flop, set while hold is high
atoggle tag evt_d hold_d NULL q_d NULL outflop_toggle

* port stage
abypass_term [ck_byp_d byp_en_d] bypass_term outflop_and
acorrect_term [q_d corr_en_d] correct_term outflop_and
aport [bypass_term correct_term] clk_out_d outflop_or

* replica stage
areplica q_d q_rep_d outflop_stage

* outputs
aoutput [clk_out_d q_d q_rep_d] [clk_out q q_rep] outflop_dac

.ends dcc_outflop_behavioural
