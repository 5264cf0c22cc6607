bbpd bench: detector offset against skew
* ============================================================================
* bbpd.sp                     detector offset against skew, 20 and 80 % duty
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus timing
* ----------------------------------------------------------------------------
* clk_logic runs at half the input rate here, not a quarter, with its
* falling edge in the divider's phase after a ck_ref edge. The detector only
* sees that edge, and each skew point then costs two periods, not four.
* One skew value holds for one clk_logic cycle. The magnitude steps 10 to 1 ps by 0.5 ps, then 0.8, 0.6, 0.4, 0.3, 0.2, 0.1 and
* 0.05 ps, and the sign alternates every cycle so each read must change.
.param per     = 312.5p
.param edge    = 10p
.param start   = 100p
.param lag     = 30p

* A pulse source cannot move its delay during a run, so both clocks are
* trapezoids built in behavioural sources from the same expression.
.func ramp(x)          {min(max(x/edge, 0), 1)}
.func trapezoid(x, w)  {ramp(x) - ramp(x - edge - w)}
.func period_index(t)  {max(floor((t - start + per/8)/per), 0)}
.func magnitude(k)     {((k <= 18)*(10 - 0.5*k) + (k > 18)*(k <= 21)*(0.8 - 0.2*(k - 19)) + (k > 21)*(k <= 24)*(0.3 - 0.1*(k - 22)) + (k > 24)*0.05)*1p}
.func skew(p)          {(1 - 2*(p - 2*floor(p/2)))*magnitude(floor(p/2))}

Vdd       vdd 0 {vdd}

Bref20    source_ref20 0 V = {vdd}*trapezoid(time - start - period_index(time)*per, 0.2*per - edge)
Bref80    source_ref80 0 V = {vdd}*trapezoid(time - start - period_index(time)*per, 0.8*per - edge)
Bqrx      source_qrx   0 V = {vdd}*trapezoid(time - start - period_index(time)*per - skew(floor(period_index(time)/2)), 0.5*per - edge)

* clk_logic falls lag after the buffered ck_ref edge E(2n+1), as the
* divider's does after E(4n+2). The kit buffer's 20 ps delay is added to the source.
Vlogic    clk_logic 0 pulse(0 {vdd} {start + lag + 20p} {edge} {edge} {per - edge} {2*per})

* ----------------------------------------------------------------------------
* Clock buffers and detectors
* ----------------------------------------------------------------------------
Xbuf_ref20   0 vdd source_ref20 ref20   BUFx4_ASAP7_75t_R
Xbuf_qrx20   0 vdd source_qrx   qrx20   BUFx4_ASAP7_75t_R
Xbuf_ref80   0 vdd source_ref80 ref80   BUFx4_ASAP7_75t_R
Xbuf_qrx80   0 vdd source_qrx   qrx80   BUFx4_ASAP7_75t_R

Xdetector20     qrx20 ref20 clk_logic early20 vdd 0 dcc_bbpd
Xdetector80     qrx80 ref80 clk_logic early80 vdd 0 dcc_bbpd

Cload20   early20 0 {1f*kc}
Cload80   early80 0 {1f*kc}

.option method=trap

.control
set num_threads=1

* Workaround: the operating point fails to converge with three behavioural
* clocks on the kit buffers, so the run starts from zero and settles before
* the first read.
tran 1p 32.9n 0 1p uic

* ----------------------------------------------------------------------------
* Retiming instant
* ----------------------------------------------------------------------------
* clk_logic falls after ck_ref edge E11, which the source starts at 3.5375 ns.
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran edge20   when v(ref20)=$&half rise=1 td=3.5n
meas tran sample20 when v(xdetector20.sample)=$&half fall=1 td=3.5n
meas tran edge80   when v(ref80)=$&half rise=1 td=3.5n
meas tran sample80 when v(xdetector80.sample)=$&half fall=1 td=3.5n
let sample_ps = 1e12*max(sample20 - edge20, sample80 - edge80)

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
* Cycle p's race E(2p+1) is read at E(2p+2), a period after retiming.
let early_max20 = -100
let late_min20  = 100
let early_max80 = -100
let late_min80  = 100
let wrong = 0
let cases = 0
let p = 0
while p lt 52
  let k = floor(p/2)
  let mag = (k le 18)*(10 - 0.5*k) + (k gt 18)*(k le 21)*(0.8 - 0.2*(k - 19)) + (k gt 21)*(k le 24)*(0.3 - 0.1*(k - 22)) + (k gt 24)*0.05
  let s = (1 - 2*(p - 2*k))*mag
  let tread = 100e-12 + (2*p + 2)*312.5e-12
  meas tran d20 find v(early20) at=$&tread
  meas tran d80 find v(early80) at=$&tread
  let e20 = d20 gt half
  let e80 = d80 gt half
  if e20 gt 0.5
    let early_max20 = max(early_max20, s)
  else
    let late_min20 = min(late_min20, s)
  end
  if e80 gt 0.5
    let early_max80 = max(early_max80, s)
  else
    let late_min80 = min(late_min80, s)
  end
  if abs(s) ge 2
    let expect = s lt 0
    if abs(e20 - expect) gt 0.5
      let wrong = wrong + 1
    end
    if abs(e80 - expect) gt 0.5
      let wrong = wrong + 1
    end
  end
  let cases = cases + 2
  echo "skew $&s early $&e20 $&e80 level $&d20 $&d80"
  let p = p + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The flip point lies midway between the latest early and the earliest late
* decision; a negative spread means decisions crossed near zero.
let offset20 = abs(early_max20 + late_min20)/2
let offset80 = abs(early_max80 + late_min80)/2
let offset   = max(offset20, offset80)
let spread20 = late_min20 - early_max20
let spread80 = late_min80 - early_max80
echo "bbpd_offset_ps = $&offset"
echo "bbpd_offset_20_ps = $&offset20"
echo "bbpd_offset_80_ps = $&offset80"
echo "bbpd_spread_20_ps = $&spread20"
echo "bbpd_spread_80_ps = $&spread80"
echo "bbpd_wrong_decisions = $&wrong"
echo "bbpd_cases = $&cases"
echo "bbpd_sample_ps = $&sample_ps"
.endc

.end
