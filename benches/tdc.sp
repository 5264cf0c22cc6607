tdc sweep over the input period
* ============================================================================
* tdc.sp                      TDC result and decode from 1.6 to 3.2 GHz
* ============================================================================

.option method=trap

* The run starts from zero (uic). Every state used here is cleared while
* tdc_arm is low. tdc_mode rises at 200 ps, once the start-up wave has left
* the forward chain, so that it is not relaunched.

.param period=625p

* The supply net is not named vdd. ngspice numparam rewrites a token named
* like a parameter beyond the 100th node of an instance line, which would
* cut the supply of the 180-port pass select.
Vdd supply 0 {vdd}

* input clock through a kit buffer, first rising edge at 230 ps
Vclock clock_source 0 pulse(0 {vdd} 230p 10p 10p {period/2-10p} {period})
Xclock 0 supply clock_source clk_in BUFx4_ASAP7_75t_R

* controls through the output resistance of a kit x1 inverter
Varm arm_source 0 pwl(0 0 180p 0 190p {vdd})
Rarm arm_source tdc_arm {5.9k*kr}
Vmode mode_source 0 pwl(0 0 200p 0 210p {vdd})
Rmode mode_source tdc_mode {5.9k*kr}
Rlaunch_en launch_en 0 {5.9k*kr}
Rbyp_req byp_req 0 {5.9k*kr}
Vreset reset_source 0 {vdd}
Rreset reset_source rst {5.9k*kr}
Rq q 0 {5.9k*kr}
Rq_rep q_rep 0 {5.9k*kr}
Rduty_mode duty_mode 0 {5.9k*kr}

* blocks
Xinbuf clk_in q_rep far tdc_mode launch_en byp_req rst ck_ref qrx launch_a launch_b hold
+ ck_byp byp_en corr_en byp_ack supply 0 dcc_inbuf
Xpulsegen launch_a launch_b ck_ref tdc_arm pulse pa pb strobe supply 0 dcc_pulsegen
Xcoarse pulse ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 tb0 tb1 tb2 tb3 tb4 tb5
+ tb6 tb7 tb8 tb9 tb10 tb11 strobe ca cb far mid tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9
+ tq10 tq11 tq12 tq13 tq14 tq15 tq16 tq17 tq18 tq19 tq20 tq21 tq22 tq23 tq24 tq25 supply
+ 0 dcc_coarse_line
Xselect q duty_mode 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 far mid strobe
+ tdc_arm ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 tb0 tb1 tb2 tb3 tb4 tb5 tb6
+ tb7 tb8 tb9 tb10 tb11 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17
+ w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 pf0 pf1 pm0 pm1 supply 0
+ dcc_pass_select

* loads of the absent blocks
Cw_ca ca 0 {cwire*kc}
Cw_cb cb 0 {cwire*kc}
Xload_ca 0 supply ca ca_load INVx1_ASAP7_75t_R
Xload_cb 0 supply cb cb_load INVx1_ASAP7_75t_R
Xload_pa 0 supply pa pa_load INVx1_ASAP7_75t_R
Xload_pb 0 supply pb pb_load INVx1_ASAP7_75t_R
Xload_ck_ref 0 supply ck_ref ck_ref_load INVx1_ASAP7_75t_R
Xload_qrx 0 supply qrx qrx_load INVx1_ASAP7_75t_R
Cw_pulse pulse 0 {cwire*kc}
Cw_strobe strobe 0 {cwire*kc}
Cw_far far 0 {cwire*kc}
Cw_mid mid 0 {cwire*kc}
Cw_launch_a launch_a 0 {cwire*kc}
Cw_launch_b launch_b 0 {cwire*kc}
Cw_ck_ref ck_ref 0 {cwire*kc}
Cw_qrx qrx 0 {cwire*kc}

.control
set num_threads=1

* periods in ps, the longest first, since its run measures the unit and R
* Points cluster where the strobe lands just past mid (near 297 and 518 ps),
* just past far (near 393 and 614 ps) and in the recirculation path.
let count = 12
let periods = vector(count)
let periods[0] = 625e-12
let periods[1] = 612e-12
let periods[2] = 570e-12
let periods[3] = 525e-12
let periods[4] = 518e-12
let periods[5] = 460e-12
let periods[6] = 425e-12
let periods[7] = 418e-12
let periods[8] = 405e-12
let periods[9] = 395e-12
let periods[10] = 350e-12
let periods[11] = 312.5e-12
let unit = 0
let recirculation = 0
let offset = 0
let error_max = 0
let error_corrected_max = 0
let swapped_max = 0
let cases = 0
let failed = 0

let i = 0
while i < count
  let value = periods[i]
  alterparam period = $&value
  reset
  let stop = 360e-12 + value
  tran 1p $&stop 0 1p uic
  let half = 0.5*v(supply)[0]
  let last = length(time) - 1

  * launch, strobe and forward transit
  let clock1 = -1
  let clock2 = -1
  let launch = -1
  let end = -1
  let again = -1
  let close = -1
  meas tran clock1 when v(ck_ref)=$&half rise=1 td=220p
  meas tran clock2 when v(ck_ref)=$&half rise=2 td=220p
  meas tran launch when v(xcoarse.fwd0)=$&half fall=1 td=$&clock1
  meas tran end when v(xcoarse.fwd23)=$&half rise=1 td=$&clock1
  meas tran close when v(strobe)=$&half fall=1 td=$&clock2
  if i = 0
    meas tran again when v(xcoarse.fwd0)=$&half fall=2 td=$&clock1
    let unit = (end - launch)/23
    let recirculation = (again - launch)/unit - 24
    let offset = ((close - clock2) - (launch - clock1))/unit
  end
  if close < 0 or launch < 0 or unit <= 0
    let failed = failed + 1
  end

  * sampled bits, 1 where the pulse was
  set bits = ""
  let leading = -1
  let k = 0
  while k < 26
    let bit = v(tq$&k)[last] gt half
    set bits = "$bits$&bit"
    if bit and k < 24
      let leading = k
    end
    let k = k + 1
  end
  let first = v(tq0)[last] gt half
  let top = v(tq23)[last] gt half
  let at_input = v(tq24)[last] gt half
  let at_far = v(tq25)[last] gt half

  * A pulse across the wrap leads at the low end.
  if first and top
    let leading = 0
    let k = 1
    while k < 24
      let bit = v(tq$&k)[last] gt half
      if bit and leading = k - 1
        let leading = k
      end
      let k = k + 1
    end
  end

  * position in units from the line input, negative while in recirculation
  let far_passes = (v(pf0)[last] gt half) + 2*(v(pf1)[last] gt half)
  let mid_passes = (v(pm0)[last] gt half) + 2*(v(pm1)[last] gt half)
  * The furthest sample that holds the pulse marks its leading edge: the
  * forward nodes up to 22, then the line input, then far. Between far and
  * the line input no sample sees it, and the middle of that path is taken.
  if leading >= 0 and leading < 23
    let position = leading
  else
    if at_input
      let position = -1
    else
      if leading = 23 and not at_far
        let position = 23
      else
        if at_far
          let position = -recirculation
        else
          let position = -recirculation/2
        end
      end
    end
  end

  * Read the counter whose clocking point the pulse passed at least 12 units
  * earlier: mid ahead of mid, far from mid on.
  if position < 12
    let passes = mid_passes
  else
    let passes = far_passes
  end
  let decoded = passes*(24 + recirculation) + position

  * the opposite choice, far ahead of mid, kept for comparison
  if position >= 0 and position < 12
    let swapped = far_passes*(24 + recirculation) + position
  else
    let swapped = mid_passes*(24 + recirculation) + position
  end
  let true_units = value/unit
  let error = abs(decoded - true_units)
  let error_corrected = abs(decoded - offset - true_units)
  let error_swapped = abs(swapped - offset - true_units)
  if error_swapped > swapped_max
    let swapped_max = error_swapped
  end
  if error > error_max
    let error_max = error
  end
  if error_corrected > error_corrected_max
    let error_corrected_max = error_corrected
  end
  let cases = cases + 1
  let frequency = 1e-9/value
  echo "tdc $&frequency GHz tq0-25 $bits pf $&far_passes pm $&mid_passes position $&position decoded $&decoded true $&true_units"
  set keep_unit = "$&unit"
  set keep_recirculation = "$&recirculation"
  set keep_offset = "$&offset"
  set keep_error_max = "$&error_max"
  set keep_corrected = "$&error_corrected_max"
  set keep_cases = "$&cases"
  set keep_swapped = "$&swapped_max"
  set keep_failed = "$&failed"
  setplot const
  let unit = $keep_unit
  let recirculation = $keep_recirculation
  let offset = $keep_offset
  let error_max = $keep_error_max
  let error_corrected_max = $keep_corrected
  let cases = $keep_cases
  let swapped_max = $keep_swapped
  let failed = $keep_failed
  destroy all
  let i = i + 1
end

* figures
if failed = 0
  let tdc_unit_ps = 1e12*unit
  echo "tdc_unit_ps = $&tdc_unit_ps"
  echo "tdc_recirculation_units = $&recirculation"
  echo "tdc_offset_units = $&offset"
  echo "tdc_error_max_units = $&error_max"
  echo "tdc_error_corrected_max_units = $&error_corrected_max"
  echo "tdc_cases = $&cases"
  echo "tdc: far counter ahead of mid and mid from mid on, worst corrected error $&swapped_max units"
else
  echo "tdc: $&failed runs lost the launch or the strobe, no figures"
end
.endc
.end
