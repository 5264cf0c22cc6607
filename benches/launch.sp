launch and relaunch loop of the input buffer, pulse generator and output flop
* ============================================================================
* launch.sp                   launch loop, hold and bypass switch-over
* ============================================================================

* ----------------------------------------------------------------------------
* Line stand-in
* ----------------------------------------------------------------------------

* slow inverter of three stacked devices
.subckt bench_delay_element a y vdd vss
Nn1 y a n1 vss nmos_slvt nfin=1 l=20n
Nn2 n1 a n2 vss nmos_slvt nfin=1 l=20n
Nn3 n2 a vss vss nmos_slvt nfin=1 l=20n
Np1 y a p1 vdd pmos_slvt nfin=1 l=20n
Np2 p1 a p2 vdd pmos_slvt nfin=1 l=20n
Np3 p2 a vdd vdd pmos_slvt nfin=1 l=20n
.ends

.subckt bench_inv a y vdd vss
Nn y a vss vss nmos_slvt nfin=2 l=20n
Np y a vdd vdd pmos_slvt nfin=2 l=20n
.ends

* fixed delay from pulse to evt, in place of the coarse and fine lines
* Three slow stages put evt at least 10 ps after the launch pulse ends, which
* the toggle flop needs, and keep both passes of one period (loop_ps) inside
* the 312.5 ps period at ss. A fourth stage let the relaunched pass run into
* the next launch at ss.
.subckt bench_line pulse evt vdd vss
X1 pulse s1  vdd vss bench_inv
X2 s1    s2  vdd vss bench_delay_element
X3 s2    s3  vdd vss bench_delay_element
X4 s3    s4  vdd vss bench_delay_element
X5 s4    s5  vdd vss bench_inv
X6 s5    evt vdd vss bench_inv
.ends

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* 3.2 GHz at 20 % duty until 2.88 ns, then at 80 % duty
Vd20 duty20 0 pulse(0 {vdd} 100p 10p 10p 52.5p 312.5p)
Vd80 duty80 0 pulse(0 {vdd} 100p 10p 10p 240p 312.5p)
* Both sources are low at 2.88 ns, so the change makes no runt.
Bsel ck_source 0 v = v(duty20)*(1-u(time-2.88n)) + v(duty80)*u(time-2.88n)
Xclock 0 vdd ck_source clk_in BUFx4_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Control inputs, 10 ps edges through the kit x1 output resistance
* ----------------------------------------------------------------------------

* launch_en changes while CLK_IN is low, as the logic's writes do. A change
* within about 15 ps after a CLK_IN rising edge leaks through the closing
* gate latch as a runt on hold.
Vrst    rst_source    0 pwl(0 {vdd} 150p {vdd} 160p 0)
Vreq    req_source    0 pwl(0 {vdd} 400p {vdd} 410p 0 1200p 0 1210p {vdd})
Ven     en_source     0 pwl(0 0 200p 0 210p {vdd} 1900p {vdd} 1910p 0 2400p 0 2410p {vdd})
Vmode   mode_source   0 0
Vfar    far_source    0 0
Varm    arm_source    0 0
Rrst    rst_source    rst       {5.9k*kr}
Rreq    req_source    byp_req   {5.9k*kr}
Ren     en_source     launch_en {5.9k*kr}
Rmode   mode_source   tdc_mode  {5.9k*kr}
Rfar    far_source    far       {5.9k*kr}
Rarm    arm_source    tdc_arm   {5.9k*kr}

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------

Xinbuf clk_in q_rep far tdc_mode launch_en byp_req rst
+ ck_ref qrx launch_a launch_b hold ck_byp byp_en corr_en byp_ack vdd 0 dcc_inbuf
Xpulse launch_a launch_b ck_ref tdc_arm pulse pa pb strobe vdd 0 dcc_pulsegen
Xline pulse evt vdd 0 bench_line
Xout evt pa pb hold ck_byp byp_en corr_en clk_out q q_rep vdd 0 dcc_outflop
Cport clk_out 0 {20f*kc}

* ----------------------------------------------------------------------------
* Receiver pair with equal input edges
* ----------------------------------------------------------------------------

Xedge_ck 0 vdd ck_source skew_ck BUFx4_ASAP7_75t_R
Xedge_q  0 vdd ck_source skew_q  BUFx4_ASAP7_75t_R
Vlow low 0 0
Vhigh high 0 {vdd}
Xskew skew_ck skew_q low low low high low
+ skew_ref skew_qrx skew_la skew_lb skew_hold skew_byp skew_be skew_ce skew_ack vdd 0 dcc_inbuf

* The looser current and voltage tolerances cut Newton iterations by 2.5
* times on these devices and move no figure by more than 0.01 ps. The run
* starts from zero (uic), since rst and hold set every state.
.option method=trap abstol=1e-10 vntol=1e-5

.control
set num_threads=1
tran 1p 3.55n 0 1p uic

* thresholds from the corner's supply
let supply = v(vdd)[0]
let half = supply/2
let low10 = 0.1*supply
let high90 = 0.9*supply

* ----------------------------------------------------------------------------
* Launch and relaunch at 20 % duty
* ----------------------------------------------------------------------------

let t_clock = -1
let t_launch = -1
let t_launch_end = -1
let t_event1 = -1
let t_fall = -1
let t_relaunch = -1
let t_relaunch_end = -1
let t_event2 = -1
let t_rise = -1
meas tran t_clock when v(clk_in)=$&half rise=1 td=0.7n
meas tran t_launch when v(pulse)=$&half rise=1 td=$&t_clock
meas tran t_launch_end when v(pulse)=$&half fall=1 td=$&t_launch
meas tran t_event1 when v(evt)=$&half rise=1 td=$&t_launch
meas tran t_fall when v(q_rep)=$&half fall=1 td=$&t_event1
meas tran t_relaunch when v(pulse)=$&half rise=1 td=$&t_fall
meas tran t_relaunch_end when v(pulse)=$&half fall=1 td=$&t_relaunch
meas tran t_event2 when v(evt)=$&half rise=1 td=$&t_relaunch
meas tran t_rise when v(q_rep)=$&half rise=1 td=$&t_event2
let valid = (t_clock gt 0) and (t_launch gt 0) and (t_launch_end gt 0) and (t_event1 gt 0)
let valid = valid and (t_fall gt 0) and (t_relaunch gt 0) and (t_relaunch_end gt 0) and (t_event2 gt 0) and (t_rise gt 0)

* Both passes must end before the next launch, or pass 2 is not the one timed.
let loop_ps = (t_rise - t_clock)*1e12
let valid = valid and (loop_ps lt 312.5)
if valid
  let launch_ps = (t_launch - t_clock)*1e12
  let relaunch_ps = (t_relaunch - t_fall)*1e12
  let launch_mismatch_ps = abs(launch_ps - relaunch_ps)
  let pulse_width_ps = (t_launch_end - t_launch)*1e12
  let relaunch_width_ps = (t_relaunch_end - t_relaunch)*1e12
  let outflop_fall_ps = (t_fall - t_event1)*1e12
  let outflop_rise_ps = (t_rise - t_event2)*1e12
  let line_delay_ps = (t_event1 - t_launch)*1e12
  echo "launch_ps = $&launch_ps"
  echo "relaunch_ps = $&relaunch_ps"
  echo "launch_mismatch_ps = $&launch_mismatch_ps"
  echo "pulse_width_ps = $&pulse_width_ps"
  echo "relaunch_width_ps = $&relaunch_width_ps"
  echo "outflop_fall_ps = $&outflop_fall_ps"
  echo "outflop_rise_ps = $&outflop_rise_ps"
  echo "line_delay_ps = $&line_delay_ps"
  echo "loop_ps = $&loop_ps"
else
  echo "launch loop did not run at 20 % duty"
end

* ----------------------------------------------------------------------------
* Port edges on the corrected clock
* ----------------------------------------------------------------------------

let edge_rise = -1
let edge_fall = -1
meas tran edge_rise trig v(clk_out) val=$&low10 rise=1 td=0.95n targ v(clk_out) val=$&high90 rise=1 td=0.95n
meas tran edge_fall trig v(clk_out) val=$&high90 fall=1 td=0.95n targ v(clk_out) val=$&low10 fall=1 td=0.95n
if (edge_rise gt 0) and (edge_fall gt 0)
  let clk_out_edge_ps = max(edge_rise, edge_fall)*1e12
  echo "clk_out_edge_ps = $&clk_out_edge_ps"
end

* ----------------------------------------------------------------------------
* Receiver skew
* ----------------------------------------------------------------------------

* Each edge is taken after 0.4 ns, where the receivers have left their
* start-up state; counting edges from zero caught a start-up edge at ff.
let skew_ck_rise = -1
let skew_q_rise = -1
let skew_ck_fall = -1
let skew_q_fall = -1
meas tran source_rise when v(skew_ck)=$&half rise=1 td=0.4n
meas tran source_fall when v(skew_ck)=$&half fall=1 td=0.4n
meas tran skew_ck_rise trig v(skew_ck) val=$&half rise=1 td=0.4n targ v(skew_ref) val=$&half rise=1 td=$&source_rise
meas tran skew_q_rise trig v(skew_q) val=$&half rise=1 td=0.4n targ v(skew_qrx) val=$&half rise=1 td=$&source_rise
meas tran skew_ck_fall trig v(skew_ck) val=$&half fall=1 td=0.4n targ v(skew_ref) val=$&half fall=1 td=$&source_fall
meas tran skew_q_fall trig v(skew_q) val=$&half fall=1 td=0.4n targ v(skew_qrx) val=$&half fall=1 td=$&source_fall
if (skew_ck_rise gt 0) and (skew_q_rise gt 0) and (skew_ck_fall gt 0) and (skew_q_fall gt 0)
  let skew_rise = abs(skew_ck_rise - skew_q_rise)
  let skew_fall = abs(skew_ck_fall - skew_q_fall)
  let receiver_skew_ps = max(skew_rise, skew_fall)*1e12
  let receiver_delay_ps = skew_ck_rise*1e12
  echo "receiver_skew_ps = $&receiver_skew_ps"
  echo "receiver_delay_ps = $&receiver_delay_ps"
end

* ----------------------------------------------------------------------------
* Bypass path width
* ----------------------------------------------------------------------------

let in_high = -1
let byp_high = -1
meas tran in_high trig v(clk_in) val=$&half rise=1 td=0.3n targ v(clk_in) val=$&half fall=1 td=0.3n
meas tran byp_high trig v(ck_byp) val=$&half rise=1 td=0.3n targ v(ck_byp) val=$&half fall=1 td=0.3n
if (in_high gt 0) and (byp_high gt 0)
  let bypass_width_error_ps = (byp_high - in_high)*1e12
  echo "bypass_width_error_ps = $&bypass_width_error_ps"
end

* ----------------------------------------------------------------------------
* Switch-over without a runt
* ----------------------------------------------------------------------------

* Every clk_out phase between 0.4 ns and 1.9 ns is measured, through both
* switches.
let shortest = 1
let count = 0
let k = 1
let t_previous = -1
let done = 0
while done eq 0
  let t_cross = -1
  meas tran t_cross when v(clk_out)=$&half cross=$&k td=0.4n
  if (t_cross lt 0) or (t_cross gt 1.9n)
    let done = 1
  else
    if t_previous gt 0
      let phase = t_cross - t_previous
      if phase lt shortest
        let shortest = phase
      end
      let count = count + 1
    end
    let t_previous = t_cross
    let k = k + 1
  end
end
let corrected_on = -1
let bypass_on = -1
meas tran corrected_on find v(corr_en) at=1.15n
meas tran bypass_on find v(byp_en) at=1.9n
let switched = (corrected_on gt half) and (bypass_on gt half)
echo "switch_phases = $&count"
echo "switched = $&switched"
if (count gt 4) and switched
  let shortest_phase_ps = shortest*1e12
  echo "shortest_phase_ps = $&shortest_phase_ps"
end

* ----------------------------------------------------------------------------
* Hold stops the loop and restarts it with q = 1
* ----------------------------------------------------------------------------

let held_event = -1
let held_q = -1
let held_rep_min = -1
meas tran held_event max v(evt) from=2.0n to=2.4n
meas tran held_q min v(q) from=2.0n to=2.4n
meas tran held_rep_min min v(q_rep) from=2.0n to=2.4n
let hold_stops = (held_event gt -0.1) and (held_event lt 0.3*supply) and (held_q gt 0.85*supply) and (held_rep_min gt 0.85*supply)
echo "hold_stops = $&hold_stops"
let t_restart = -1
let q_after = -1
let t_restart_rise = -1
meas tran t_restart when v(q_rep)=$&half cross=1 td=2.4n
if t_restart gt 0
  let t_probe = t_restart + 5p
  meas tran q_after find v(q_rep) at=$&t_probe
  meas tran t_restart_rise when v(q_rep)=$&half rise=1 td=2.4n
end
let restarts_high = (q_after gt -0.1) and (q_after lt half) and (t_restart_rise gt 0) and (t_restart_rise lt 3.0n)
echo "restarts_from_high = $&restarts_high"

* ----------------------------------------------------------------------------
* Launch and relaunch at 80 % duty
* ----------------------------------------------------------------------------

let u_clock = -1
let u_launch = -1
let u_launch_end = -1
let u_event1 = -1
let u_fall = -1
let u_relaunch = -1
meas tran u_clock when v(clk_in)=$&half rise=1 td=3.0n
meas tran u_launch when v(pulse)=$&half rise=1 td=$&u_clock
meas tran u_launch_end when v(pulse)=$&half fall=1 td=$&u_launch
meas tran u_event1 when v(evt)=$&half rise=1 td=$&u_launch
meas tran u_fall when v(q_rep)=$&half fall=1 td=$&u_event1
meas tran u_relaunch when v(pulse)=$&half rise=1 td=$&u_fall
let valid80 = (u_clock gt 0) and (u_launch gt 0) and (u_launch_end gt 0) and (u_event1 gt 0) and (u_fall gt 0) and (u_relaunch gt 0)
if valid80
  let launch_80_ps = (u_launch - u_clock)*1e12
  let relaunch_80_ps = (u_relaunch - u_fall)*1e12
  let launch_mismatch_80_ps = abs(launch_80_ps - relaunch_80_ps)
  let pulse_width_80_ps = (u_launch_end - u_launch)*1e12
  echo "launch_80_ps = $&launch_80_ps"
  echo "relaunch_80_ps = $&relaunch_80_ps"
  echo "launch_mismatch_80_ps = $&launch_mismatch_80_ps"
  echo "pulse_width_80_ps = $&pulse_width_80_ps"
else
  echo "launch loop did not run at 80 % duty"
end
.endc
.end
