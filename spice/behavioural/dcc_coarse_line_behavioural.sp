* ============================================================================
* dcc_coarse_line_behavioural.sp  event model of the coarse line
* ============================================================================
* The pass delay is 55 ps + 17.6 ps per unit from the pulse to ca. The fine
* line adds 5 ps + 0.55 ps per weight step, so one pass is 60 ps + 0.55 ps
* per code step. cb carries the parity of the turn unit as a level, because
* the fine line needs it to read the reflected weights.

.subckt dcc_coarse_line_behavioural pulse
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11
+ strobe
+ ca cb far mid
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 tq16
+ tq17 tq18 tq19 tq20 tq21 tq22 tq23 tq24 tq25
+ vdd vss

* bridges
.model coarse_line_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model coarse_line_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=10p t_fall=10p)

* pass delay, control 0 to 1 spans units 0 to 24
.model coarse_line_delay delay(delmin=55p delmax=477.4p has_delay_cnt=TRUE buffer_size=20000)

* forward chain and capture
.model coarse_line_entry   d_buffer(rise_delay=9p fall_delay=9p input_load=0)
.model coarse_line_forward d_buffer(rise_delay=8.8p fall_delay=8.8p input_load=0)
.model coarse_line_flop    d_dff(clk_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0)

* turn unit of each chain
* A missing turn bit reads as unit 24 or 25, past the end of the line.
Bunit_a unit_a vss v = 24
+ - 24*u(v(ta0)-{vdd/2})
+ - 22*u(v(ta1)-{vdd/2})
+ - 20*u(v(ta2)-{vdd/2})
+ - 18*u(v(ta3)-{vdd/2})
+ - 16*u(v(ta4)-{vdd/2})
+ - 14*u(v(ta5)-{vdd/2})
+ - 12*u(v(ta6)-{vdd/2})
+ - 10*u(v(ta7)-{vdd/2})
+ - 8*u(v(ta8)-{vdd/2})
+ - 6*u(v(ta9)-{vdd/2})
+ - 4*u(v(ta10)-{vdd/2})
+ - 2*u(v(ta11)-{vdd/2})
Bunit_b unit_b vss v = 25
+ - 24*u(v(tb0)-{vdd/2})
+ - 22*u(v(tb1)-{vdd/2})
+ - 20*u(v(tb2)-{vdd/2})
+ - 18*u(v(tb3)-{vdd/2})
+ - 16*u(v(tb4)-{vdd/2})
+ - 14*u(v(tb5)-{vdd/2})
+ - 12*u(v(tb6)-{vdd/2})
+ - 10*u(v(tb7)-{vdd/2})
+ - 8*u(v(tb8)-{vdd/2})
+ - 6*u(v(tb9)-{vdd/2})
+ - 4*u(v(tb10)-{vdd/2})
+ - 2*u(v(tb11)-{vdd/2})

* delay control and parity
Bcontrol control vss v = min(v(unit_a), v(unit_b))/24
Bparity cb vss v = {vdd}*u(v(unit_a)-v(unit_b))

* merge path
apass pulse ca control coarse_line_delay

* forward chain
ainput [pulse strobe] [pulse_d strobe_d] coarse_line_adc
aunit0 pulse_d forward0 coarse_line_entry
aunit1 forward0 forward1 coarse_line_forward
aunit2 forward1 forward2 coarse_line_forward
aunit3 forward2 forward3 coarse_line_forward
aunit4 forward3 forward4 coarse_line_forward
aunit5 forward4 forward5 coarse_line_forward
aunit6 forward5 forward6 coarse_line_forward
aunit7 forward6 forward7 coarse_line_forward
aunit8 forward7 forward8 coarse_line_forward
aunit9 forward8 forward9 coarse_line_forward
aunit10 forward9 forward10 coarse_line_forward
aunit11 forward10 forward11 coarse_line_forward
aunit12 forward11 forward12 coarse_line_forward
aunit13 forward12 forward13 coarse_line_forward
aunit14 forward13 forward14 coarse_line_forward
aunit15 forward14 forward15 coarse_line_forward
aunit16 forward15 forward16 coarse_line_forward
aunit17 forward16 forward17 coarse_line_forward
aunit18 forward17 forward18 coarse_line_forward
aunit19 forward18 forward19 coarse_line_forward
aunit20 forward19 forward20 coarse_line_forward
aunit21 forward20 forward21 coarse_line_forward
aunit22 forward21 forward22 coarse_line_forward
aunit23 forward22 forward23 coarse_line_forward

* tdc capture
acapture0 forward0 strobe_d NULL NULL sample0 NULL coarse_line_flop
acapture1 forward1 strobe_d NULL NULL sample1 NULL coarse_line_flop
acapture2 forward2 strobe_d NULL NULL sample2 NULL coarse_line_flop
acapture3 forward3 strobe_d NULL NULL sample3 NULL coarse_line_flop
acapture4 forward4 strobe_d NULL NULL sample4 NULL coarse_line_flop
acapture5 forward5 strobe_d NULL NULL sample5 NULL coarse_line_flop
acapture6 forward6 strobe_d NULL NULL sample6 NULL coarse_line_flop
acapture7 forward7 strobe_d NULL NULL sample7 NULL coarse_line_flop
acapture8 forward8 strobe_d NULL NULL sample8 NULL coarse_line_flop
acapture9 forward9 strobe_d NULL NULL sample9 NULL coarse_line_flop
acapture10 forward10 strobe_d NULL NULL sample10 NULL coarse_line_flop
acapture11 forward11 strobe_d NULL NULL sample11 NULL coarse_line_flop
acapture12 forward12 strobe_d NULL NULL sample12 NULL coarse_line_flop
acapture13 forward13 strobe_d NULL NULL sample13 NULL coarse_line_flop
acapture14 forward14 strobe_d NULL NULL sample14 NULL coarse_line_flop
acapture15 forward15 strobe_d NULL NULL sample15 NULL coarse_line_flop
acapture16 forward16 strobe_d NULL NULL sample16 NULL coarse_line_flop
acapture17 forward17 strobe_d NULL NULL sample17 NULL coarse_line_flop
acapture18 forward18 strobe_d NULL NULL sample18 NULL coarse_line_flop
acapture19 forward19 strobe_d NULL NULL sample19 NULL coarse_line_flop
acapture20 forward20 strobe_d NULL NULL sample20 NULL coarse_line_flop
acapture21 forward21 strobe_d NULL NULL sample21 NULL coarse_line_flop
acapture22 forward22 strobe_d NULL NULL sample22 NULL coarse_line_flop
acapture23 forward23 strobe_d NULL NULL sample23 NULL coarse_line_flop
acapture24 pulse_d strobe_d NULL NULL sample24 NULL coarse_line_flop
acapture25 forward23 strobe_d NULL NULL sample25 NULL coarse_line_flop

* outputs
aoutput [forward23 forward12
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8
+ sample9 sample10 sample11 sample12 sample13 sample14 sample15 sample16
+ sample17 sample18 sample19 sample20 sample21 sample22 sample23 sample24
+ sample25 ]
+ [far mid
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 tq16
+ tq17 tq18 tq19 tq20 tq21 tq22 tq23 tq24 tq25 ]
+ coarse_line_dac

.ends dcc_coarse_line_behavioural
