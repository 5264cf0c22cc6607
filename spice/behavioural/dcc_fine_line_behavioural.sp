* ============================================================================
* dcc_fine_line_behavioural.sp  event model of the interpolator
* ============================================================================

.subckt dcc_fine_line_behavioural ca cb
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ evt
+ vdd vss

* step delay, control 0 to 1 spans 32 weight steps
.model fine_line_delay delay(delmin=5p delmax=22.6p has_delay_cnt=TRUE buffer_size=20000)

* weight count
Bweight weight vss v = 0
+ + u(v(w0)-{vdd/2})
+ + u(v(w1)-{vdd/2})
+ + u(v(w2)-{vdd/2})
+ + u(v(w3)-{vdd/2})
+ + u(v(w4)-{vdd/2})
+ + u(v(w5)-{vdd/2})
+ + u(v(w6)-{vdd/2})
+ + u(v(w7)-{vdd/2})
+ + u(v(w8)-{vdd/2})
+ + u(v(w9)-{vdd/2})
+ + u(v(w10)-{vdd/2})
+ + u(v(w11)-{vdd/2})
+ + u(v(w12)-{vdd/2})
+ + u(v(w13)-{vdd/2})
+ + u(v(w14)-{vdd/2})
+ + u(v(w15)-{vdd/2})
+ + u(v(w16)-{vdd/2})
+ + u(v(w17)-{vdd/2})
+ + u(v(w18)-{vdd/2})
+ + u(v(w19)-{vdd/2})
+ + u(v(w20)-{vdd/2})
+ + u(v(w21)-{vdd/2})
+ + u(v(w22)-{vdd/2})
+ + u(v(w23)-{vdd/2})
+ + u(v(w24)-{vdd/2})
+ + u(v(w25)-{vdd/2})
+ + u(v(w26)-{vdd/2})
+ + u(v(w27)-{vdd/2})
+ + u(v(w28)-{vdd/2})
+ + u(v(w29)-{vdd/2})
+ + u(v(w30)-{vdd/2})
+ + u(v(w31)-{vdd/2})

* reflected weight
* With an odd turn unit (cb high) the weights count from the far end.
Bcontrol control vss v = u(v(cb)-{vdd/2})*(32-v(weight))/32
+ + (1-u(v(cb)-{vdd/2}))*v(weight)/32

* interpolation
astep ca evt control fine_line_delay

.ends dcc_fine_line_behavioural
