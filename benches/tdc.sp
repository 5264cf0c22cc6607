tdc sweep over the input period
* ============================================================================
* tdc.sp                      TDC samples and pass counts, 1.6 to 3.2 GHz
* ============================================================================

.option method=trap

* The run starts from zero (uic). Every state used here is cleared while
* tdc_arm is low, and the start-up wave must have left the forward chain
* before tdc_arm rises, or its trailing edge clocks a pass counter after the
* clear. The wave's trailing edge left the far end at 350 ps at ss, so
* tdc_arm rises at 450 ps and tdc_mode, which would relaunch the wave, at
* 470 ps. Each run checks that neither counter clock moves between tdc_arm
* and the launch.

.param period=625p

* The supply net is not named vdd. ngspice numparam rewrites a token named
* like a parameter beyond the 100th node of an instance line, which would
* cut the supply of the 180-port pass select.
Vdd supply 0 {vdd}

* input clock through a kit buffer, first rising edge at 500 ps
Vclock clock_source 0 pulse(0 {vdd} 500p 10p 10p {period/2-10p} {period})
Xclock 0 supply clock_source clk_in BUFx4_ASAP7_75t_R

* controls through the output resistance of a kit x1 inverter
Varm arm_source 0 pwl(0 0 450p 0 460p {vdd})
Rarm arm_source tdc_arm {5.9k*kr}
Vmode mode_source 0 pwl(0 0 470p 0 480p {vdd})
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

* ----------------------------------------------------------------------------
* Period list
* ----------------------------------------------------------------------------
* The first run, at the longest period, measures the forward unit, the
* recirculation path and the strobe path less the launch path. The rest of
* the list then follows this corner's own delays: nine periods evenly spaced
* in frequency, and one period a quarter unit past each mark of every lap
* where the strobe lands near a hazard. The marks are in units past the
* launch at fwd0: the encoder's change of counter at units 6 and 21, the mid
* counter's clock at unit 12.5 and its settling to unit 18, the far
* counter's clock at unit 24, the middle of the recirculation path and its
* end at the line input.
let periods = vector(64)
let count = 1
let periods[0] = 625e-12
let coarse = 9
let marks = vector(8)
let marks[0] = 6
let marks[1] = 12.5
let marks[2] = 14.5
let marks[3] = 18
let marks[4] = 21
let marks[5] = 24
let unit = 0
let recirculation = 0
let offset = 0
let cases = 0
let failed = 0

let i = 0
while i < count
  let value = periods[i]
  alterparam period = $&value
  reset
  let stop = 670e-12 + value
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
  let armed = -1
  let far_moved = 1
  let mid_moved = 1
  meas tran clock1 when v(ck_ref)=$&half rise=1 td=490p
  meas tran clock2 when v(ck_ref)=$&half rise=2 td=490p
  meas tran armed when v(tdc_arm)=$&half rise=1
  meas tran far_moved when v(far)=$&half cross=1 td=$&armed
  meas tran mid_moved when v(mid)=$&half cross=1 td=$&armed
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
  if armed < 0 or far_moved < clock1 or mid_moved < clock1
    echo "tdc: start-up wave still on the line after tdc_arm rose at $&armed s"
    let failed = failed + 1
  end

  * sampled bits, 1 where the pulse was, and the captured pass counts
  set bits = ""
  let k = 0
  while k < 26
    let bit = v(tq$&k)[last] gt half
    set bits = "$bits$&bit"
    let k = k + 1
  end
  let far_passes = (v(pf0)[last] gt half) + 2*(v(pf1)[last] gt half)
  let mid_passes = (v(pm0)[last] gt half) + 2*(v(pm1)[last] gt half)
  let period_ps = 1e12*value
  echo "tdc_sample $&i $&period_ps $bits $&far_passes $&mid_passes"
  let cases = cases + 1

  set keep_unit = "$&unit"
  set keep_recirculation = "$&recirculation"
  set keep_offset = "$&offset"
  set keep_cases = "$&cases"
  set keep_failed = "$&failed"
  setplot const
  let unit = $keep_unit
  let recirculation = $keep_recirculation
  let offset = $keep_offset
  let cases = $keep_cases
  let failed = $keep_failed
  destroy all

  * the rest of the list, once the first run has measured this corner
  if i = 0 and failed = 0
    let j = 1
    while j < coarse
      let frequency = 1.6e9 + 1.6e9*j/(coarse - 1)
      let periods[count] = 1/frequency
      let count = count + 1
      let j = j + 1
    end
    let lap = 24 + recirculation
    let marks[6] = 24 + recirculation/2
    let marks[7] = lap - 0.5
    let lap_index = 0
    while lap_index < 4
      let m = 0
      while m < 8
        let x = lap_index*lap + marks[m]
        let mark_period = (x + 0.25 - offset)*unit
        if mark_period > 312.5e-12 and mark_period < 625e-12
          let periods[count] = mark_period
          let count = count + 1
        end
        let m = m + 1
      end
      let lap_index = lap_index + 1
    end
  end
  let i = i + 1
end

* figures
if failed = 0
  let tdc_unit_ps = 1e12*unit
  echo "tdc_unit_ps = $&tdc_unit_ps"
  echo "tdc_recirculation_units = $&recirculation"
  echo "tdc_path_offset_units = $&offset"
  echo "tdc_cases = $&cases"
else
  echo "tdc: $&failed runs lost the launch or the strobe, no figures"
end
.endc
.end
