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
* One skew value holds for one clk_logic cycle. The magnitude steps 10 to
* 1 ps by 0.5 ps, then 0.8, 0.6, 0.4, 0.3, 0.2, 0.1 and 0.05 ps, and the sign
* alternates every cycle so each read must change.
.param per     = 312.5p
.param edge    = 10p
.param start   = 100p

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

* clk_logic falls after ck_ref edge E(2n+1), as the divider's does after
* E(4n+2). Its source edge is the ck_ref source edge, and it passes the same
* kit buffer and then kit cells that stand in for the divider's ck_ref to
* clk_logic delay (29.9 ps tt, 41.8 ps ss), so it moves with the corner. In
* this bench clk_logic falls 33.6 ps (tt), 50.5 ps (ss) and 22.9 ps (ff)
* after ck_ref (bbpd_logic_lag_ps), a little later than the divider, which
* leaves the retiming less room before the next race, not more.
Vlogic    source_logic 0 pulse(0 {vdd} {start} {edge} {edge} {per - edge} {2*per})
Xbuf_logic   0 vdd source_logic logic_0 BUFx4_ASAP7_75t_R
Xlag_1       0 vdd logic_0 logic_1      BUFx2_ASAP7_75t_R
Xlag_2       0 vdd logic_1 logic_2      INVx1_ASAP7_75t_R
Xlag_3       0 vdd logic_2 clk_logic    INVx1_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Clock buffers and detectors
* ----------------------------------------------------------------------------
* Each detector has its own supply, so that its power can be read.
Xbuf_ref20   0 vdd source_ref20 ref20   BUFx4_ASAP7_75t_R
Xbuf_qrx20   0 vdd source_qrx   qrx20   BUFx4_ASAP7_75t_R
Xbuf_ref80   0 vdd source_ref80 ref80   BUFx4_ASAP7_75t_R
Xbuf_qrx80   0 vdd source_qrx   qrx80   BUFx4_ASAP7_75t_R

Vsupply20 supply20 0 {vdd}
Vsupply80 supply80 0 {vdd}
Xdetector20     qrx20 ref20 clk_logic early20 supply20 0 dcc_bbpd
Xdetector80     qrx80 ref80 clk_logic early80 supply80 0 dcc_bbpd

Cload20   early20 0 {1f*kc}
Cload80   early80 0 {1f*kc}

.option method=trap

.control
set num_threads=1

* Workaround: the operating point fails to converge with three behavioural
* clocks on the kit buffers, so the run starts from zero and settles before
* the first read.
tran 1p 33.4n 0 1p uic

* ----------------------------------------------------------------------------
* Retiming instant and divider stand-in
* ----------------------------------------------------------------------------
* clk_logic falls after ck_ref edge E11, which the source starts at 3.5375 ns.
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran edge20   when v(ref20)=$&half rise=1 td=3.5n
meas tran sample20 when v(xdetector20.sample)=$&half fall=1 td=3.5n
meas tran edge80   when v(ref80)=$&half rise=1 td=3.5n
meas tran sample80 when v(xdetector80.sample)=$&half fall=1 td=3.5n
meas tran logic20  when v(clk_logic)=$&half fall=1 td=3.5n
let sample_ps = 1e12*max(sample20 - edge20, sample80 - edge80)
let logic_lag_ps = 1e12*(logic20 - edge20)

* ----------------------------------------------------------------------------
* Power at 3.2 GHz
* ----------------------------------------------------------------------------
* Eight clk_logic cycles after the start-up. clk_logic runs at twice the
* divider's rate here, so the retiming latches' share is overstated.
meas tran current20 avg i(vsupply20) from=1.35n to=6.35n
meas tran current80 avg i(vsupply80) from=1.35n to=6.35n
let power_20_uw = -1e6*supply*current20
let power_80_uw = -1e6*supply*current80

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
* Cycle p races ck_ref edge E(2p+1) and is read one period after the
* detector's own retiming edge, so the read follows the corner's timing.
* Every decision is judged on the skew at the detector's pins, not at the
* sources: the kit buffer on ck_ref is up to 2.3 ps early at 80 % duty and
* ss, because its output has not settled in the 62 ps low phase.
let count = 52
let skew20 = vector(count)
let skew80 = vector(count)
let right20 = vector(count)
let right80 = vector(count)
let early_max20 = -100
let late_min20  = 100
let early_max80 = -100
let late_min80  = 100
let unread = 0
let p = 0
while p lt count
  let k = floor(p/2)
  let mag = (k le 18)*(10 - 0.5*k) + (k gt 18)*(k le 21)*(0.8 - 0.2*(k - 19)) + (k gt 21)*(k le 24)*(0.3 - 0.1*(k - 22)) + (k gt 24)*0.05
  let s = (1 - 2*(p - 2*k))*mag
  let tedge = 100e-12 + (2*p + 1)*312.5e-12
  let tfrom = tedge - 80e-12
  let q20 = -1
  let r20 = -1
  let q80 = -1
  let r80 = -1
  let ts20 = -1
  let ts80 = -1
  meas tran q20 when v(qrx20)=$&half rise=1 td=$&tfrom
  meas tran r20 when v(ref20)=$&half rise=1 td=$&tfrom
  meas tran q80 when v(qrx80)=$&half rise=1 td=$&tfrom
  meas tran r80 when v(ref80)=$&half rise=1 td=$&tfrom
  meas tran ts20 when v(xdetector20.sample)=$&half fall=1 td=$&tedge
  meas tran ts80 when v(xdetector80.sample)=$&half fall=1 td=$&tedge
  if (q20 lt 0) or (r20 lt 0) or (q80 lt 0) or (r80 lt 0) or (ts20 lt 0) or (ts80 lt 0)
    let unread = unread + 1
  end
  let read20 = ts20 + 312.5e-12
  let read80 = ts80 + 312.5e-12
  meas tran d20 find v(early20) at=$&read20
  meas tran d80 find v(early80) at=$&read80
  let e20 = d20 gt half
  let e80 = d80 gt half
  let x20 = 1e12*(q20 - r20)
  let x80 = 1e12*(q80 - r80)
  let skew20[p] = x20
  let skew80[p] = x80
  let right20[p] = abs(e20 - (x20 lt 0)) lt 0.5
  let right80[p] = abs(e80 - (x80 lt 0)) lt 0.5
  if e20 gt 0.5
    let early_max20 = max(early_max20, x20)
  else
    let late_min20 = min(late_min20, x20)
  end
  if e80 gt 0.5
    let early_max80 = max(early_max80, x80)
  else
    let late_min80 = min(late_min80, x80)
  end
  echo "source $&s skew $&x20 $&x80 early $&e20 $&e80 level $&d20 $&d80"
  let p = p + 1
end

* ----------------------------------------------------------------------------
* Wrong decisions and the smallest skew read right, per duty and order
* ----------------------------------------------------------------------------
* For each order the worst wrong case is the largest skew read wrong; the
* smallest skew read right in every case is the next larger skew in the
* schedule, or the smallest one when nothing was read wrong.
let wrong_20_early = 0
let wrong_20_late  = 0
let wrong_80_early = 0
let wrong_80_late  = 0
let worst_20_early = 0
let worst_20_late  = 0
let worst_80_early = 0
let worst_80_late  = 0
let p = 0
while p lt count
  let x20 = skew20[p]
  let x80 = skew80[p]
  if right20[p] lt 0.5
    if x20 lt 0
      let worst_20_early = max(worst_20_early, -x20)
      let wrong_20_early = wrong_20_early + (x20 le -1)
    else
      let worst_20_late = max(worst_20_late, x20)
      let wrong_20_late = wrong_20_late + (x20 ge 1)
    end
  end
  if right80[p] lt 0.5
    if x80 lt 0
      let worst_80_early = max(worst_80_early, -x80)
      let wrong_80_early = wrong_80_early + (x80 le -1)
    else
      let worst_80_late = max(worst_80_late, x80)
      let wrong_80_late = wrong_80_late + (x80 ge 1)
    end
  end
  let p = p + 1
end

let right_20_early = 100
let right_20_late  = 100
let right_80_early = 100
let right_80_late  = 100
let p = 0
while p lt count
  let x20 = skew20[p]
  let x80 = skew80[p]
  if (x20 lt 0) and (-x20 gt worst_20_early)
    let right_20_early = min(right_20_early, -x20)
  end
  if (x20 gt 0) and (x20 gt worst_20_late)
    let right_20_late = min(right_20_late, x20)
  end
  if (x80 lt 0) and (-x80 gt worst_80_early)
    let right_80_early = min(right_80_early, -x80)
  end
  if (x80 gt 0) and (x80 gt worst_80_late)
    let right_80_late = min(right_80_late, x80)
  end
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
let wrong    = wrong_20_early + wrong_20_late + wrong_80_early + wrong_80_late
let right    = max(max(right_20_early, right_20_late), max(right_80_early, right_80_late))
let cases    = 2*count
if unread gt 0
  echo "bbpd: $&unread cycles gave no pin edge or retiming edge, no figures"
else
  echo "bbpd_offset_ps = $&offset"
  echo "bbpd_offset_20_ps = $&offset20"
  echo "bbpd_offset_80_ps = $&offset80"
  echo "bbpd_spread_20_ps = $&spread20"
  echo "bbpd_spread_80_ps = $&spread80"
  echo "bbpd_wrong_decisions = $&wrong"
  echo "bbpd_wrong_20_early = $&wrong_20_early"
  echo "bbpd_wrong_20_late = $&wrong_20_late"
  echo "bbpd_wrong_80_early = $&wrong_80_early"
  echo "bbpd_wrong_80_late = $&wrong_80_late"
  echo "bbpd_right_from_ps = $&right"
  echo "bbpd_right_from_20_early_ps = $&right_20_early"
  echo "bbpd_right_from_20_late_ps = $&right_20_late"
  echo "bbpd_right_from_80_early_ps = $&right_80_early"
  echo "bbpd_right_from_80_late_ps = $&right_80_late"
  echo "bbpd_cases = $&cases"
  echo "bbpd_sample_ps = $&sample_ps"
  echo "bbpd_logic_lag_ps = $&logic_lag_ps"
  echo "bbpd_power_20_uw = $&power_20_uw"
  echo "bbpd_power_80_uw = $&power_80_uw"
end
.endc

.end
