line quick sweep, pulse to evt at selected codes
* ============================================================================
* line_quick.sp              pass delay of the line at selected codes
* ============================================================================

.option method=trap

Vdd vdd 0 {vdd}

* pulses shaped like the pulse generator output, 35 ps at half swing
* Each slot lets the previous pass and its evt tail clear the line at ss
* before the next code write. At ss the passes take up to 99 ps for codes 0
* to 33, 144 ps for codes 63 to 100, 326 ps for code 368 and 569 ps for codes
* 735 and 736. Slots set for tt let a pulse enter while the last one's tail
* was still in the line at ss.
* The line is a little faster while it recovers from the previous pulse (at
* ss 3.5 ps faster 132 ps after it, 0.9 ps faster at 170 ps than at 250 ps),
* so codes 0 to 65 all get 200 ps after the pulse before them, the first
* after a pulse at 25 ps, and their steps compare like with like.
Vpulse pulse 0 pwl( 0 0 25p 0 35p {vdd} 60p {vdd} 70p 0
+ 225p 0 235p {vdd} 260p {vdd} 270p 0 425p 0 435p {vdd} 460p {vdd} 470p 0
+ 625p 0 635p {vdd} 660p {vdd} 670p 0 825p 0 835p {vdd} 860p {vdd} 870p 0
+ 1025p 0 1035p {vdd} 1060p {vdd} 1070p 0 1225p 0 1235p {vdd} 1260p {vdd} 1270p 0
+ 1425p 0 1435p {vdd} 1460p {vdd} 1470p 0 1625p 0 1635p {vdd} 1660p {vdd} 1670p 0
+ 1825p 0 1835p {vdd} 1860p {vdd} 1870p 0 2025p 0 2035p {vdd} 2060p {vdd} 2070p 0
+ 2225p 0 2235p {vdd} 2260p {vdd} 2270p 0 2425p 0 2435p {vdd} 2460p {vdd} 2470p 0
+ 2625p 0 2635p {vdd} 2660p {vdd} 2670p 0 2825p 0 2835p {vdd} 2860p {vdd} 2870p 0
+ 3025p 0 3035p {vdd} 3060p {vdd} 3070p 0 3225p 0 3235p {vdd} 3260p {vdd} 3270p 0
+ 3425p 0 3435p {vdd} 3460p {vdd} 3470p 0 3625p 0 3635p {vdd} 3660p {vdd} 3670p 0
+ 3825p 0 3835p {vdd} 3860p {vdd} 3870p 0 4025p 0 4035p {vdd} 4060p {vdd} 4070p 0
+ 4225p 0 4235p {vdd} 4260p {vdd} 4270p 0 4425p 0 4435p {vdd} 4460p {vdd} 4470p 0
+ 4625p 0 4635p {vdd} 4660p {vdd} 4670p 0 4825p 0 4835p {vdd} 4860p {vdd} 4870p 0
+ 5025p 0 5035p {vdd} 5060p {vdd} 5070p 0 5225p 0 5235p {vdd} 5260p {vdd} 5270p 0
+ 5425p 0 5435p {vdd} 5460p {vdd} 5470p 0 5625p 0 5635p {vdd} 5660p {vdd} 5670p 0
+ 5825p 0 5835p {vdd} 5860p {vdd} 5870p 0 6025p 0 6035p {vdd} 6060p {vdd} 6070p 0
+ 6225p 0 6235p {vdd} 6260p {vdd} 6270p 0 6425p 0 6435p {vdd} 6460p {vdd} 6470p 0
+ 6625p 0 6635p {vdd} 6660p {vdd} 6670p 0 6825p 0 6835p {vdd} 6860p {vdd} 6870p 0
+ 7025p 0 7035p {vdd} 7060p {vdd} 7070p 0 7225p 0 7235p {vdd} 7260p {vdd} 7270p 0
+ 7425p 0 7435p {vdd} 7460p {vdd} 7470p 0 7625p 0 7635p {vdd} 7660p {vdd} 7670p 0
+ 7850p 0 7860p {vdd} 7885p {vdd} 7895p 0 8295p 0 8305p {vdd} 8330p {vdd} 8340p 0
+ 8995p 0 9005p {vdd} 9030p {vdd} 9040p 0 )

* code bits through the output resistance of a kit x1 inverter
* Each code is written 25 ps ahead of its pulse, while the tail of the
* previous pulse may still be in the interpolator. Each measurement window
* opens at its own pulse, so a glitch at a write cannot be taken for evt.
Vta0 ta0_source 0 pwl( 0 {vdd} 6600p {vdd} 6610p 0 )
Rta0 ta0_source ta0 {5.9k*kr}
Vta1 ta1_source 0 pwl( 0 0 6600p 0 6610p {vdd} 7600p {vdd} 7610p 0 )
Rta1 ta1_source ta1 {5.9k*kr}
Vta2 ta2_source 0 pwl( 0 0 7600p 0 7610p {vdd} 7825p {vdd} 7835p 0 )
Rta2 ta2_source ta2 {5.9k*kr}
Vta3 ta3_source 0 pwl( 0 0 )
Rta3 ta3_source ta3 {5.9k*kr}
Vta4 ta4_source 0 pwl( 0 0 )
Rta4 ta4_source ta4 {5.9k*kr}
Vta5 ta5_source 0 pwl( 0 0 )
Rta5 ta5_source ta5 {5.9k*kr}
Vta6 ta6_source 0 pwl( 0 0 7825p 0 7835p {vdd} 8270p {vdd} 8280p 0 )
Rta6 ta6_source ta6 {5.9k*kr}
Vta7 ta7_source 0 pwl( 0 0 )
Rta7 ta7_source ta7 {5.9k*kr}
Vta8 ta8_source 0 pwl( 0 0 )
Rta8 ta8_source ta8 {5.9k*kr}
Vta9 ta9_source 0 pwl( 0 0 )
Rta9 ta9_source ta9 {5.9k*kr}
Vta10 ta10_source 0 pwl( 0 0 )
Rta10 ta10_source ta10 {5.9k*kr}
Vta11 ta11_source 0 pwl( 0 0 8270p 0 8280p {vdd} 8970p {vdd} 8980p 0 )
Rta11 ta11_source ta11 {5.9k*kr}
Vtb0 tb0_source 0 pwl( 0 {vdd} 7200p {vdd} 7210p 0 )
Rtb0 tb0_source tb0 {5.9k*kr}
Vtb1 tb1_source 0 pwl( 0 0 7200p 0 7210p {vdd} 7825p {vdd} 7835p 0 )
Rtb1 tb1_source tb1 {5.9k*kr}
Vtb2 tb2_source 0 pwl( 0 0 )
Rtb2 tb2_source tb2 {5.9k*kr}
Vtb3 tb3_source 0 pwl( 0 0 )
Rtb3 tb3_source tb3 {5.9k*kr}
Vtb4 tb4_source 0 pwl( 0 0 )
Rtb4 tb4_source tb4 {5.9k*kr}
Vtb5 tb5_source 0 pwl( 0 0 7825p 0 7835p {vdd} 8270p {vdd} 8280p 0 )
Rtb5 tb5_source tb5 {5.9k*kr}
Vtb6 tb6_source 0 pwl( 0 0 )
Rtb6 tb6_source tb6 {5.9k*kr}
Vtb7 tb7_source 0 pwl( 0 0 )
Rtb7 tb7_source tb7 {5.9k*kr}
Vtb8 tb8_source 0 pwl( 0 0 )
Rtb8 tb8_source tb8 {5.9k*kr}
Vtb9 tb9_source 0 pwl( 0 0 )
Rtb9 tb9_source tb9 {5.9k*kr}
Vtb10 tb10_source 0 pwl( 0 0 )
Rtb10 tb10_source tb10 {5.9k*kr}
Vtb11 tb11_source 0 pwl( 0 0 8270p 0 8280p {vdd} )
Rtb11 tb11_source tb11 {5.9k*kr}
Vw0 w0_source 0 pwl( 0 0 400p 0 410p {vdd} 6800p {vdd} 6810p 0 7400p 0 7410p {vdd}
+ 7600p {vdd} 7610p 0 8270p 0 8280p {vdd} )
Rw0 w0_source w0 {5.9k*kr}
Vw1 w1_source 0 pwl( 0 0 600p 0 610p {vdd} 7000p {vdd} 7010p 0 8270p 0 8280p {vdd} )
Rw1 w1_source w1 {5.9k*kr}
Vw2 w2_source 0 pwl( 0 0 800p 0 810p {vdd} 7000p {vdd} 7010p 0 8270p 0 8280p {vdd} )
Rw2 w2_source w2 {5.9k*kr}
Vw3 w3_source 0 pwl( 0 0 1000p 0 1010p {vdd} 7000p {vdd} 7010p 0 8270p 0 8280p {vdd} )
Rw3 w3_source w3 {5.9k*kr}
Vw4 w4_source 0 pwl( 0 0 1200p 0 1210p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd}
+ 7825p {vdd} 7835p 0 8270p 0 8280p {vdd} )
Rw4 w4_source w4 {5.9k*kr}
Vw5 w5_source 0 pwl( 0 0 1400p 0 1410p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd}
+ 7825p {vdd} 7835p 0 8270p 0 8280p {vdd} )
Rw5 w5_source w5 {5.9k*kr}
Vw6 w6_source 0 pwl( 0 0 1600p 0 1610p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd}
+ 7825p {vdd} 7835p 0 8270p 0 8280p {vdd} )
Rw6 w6_source w6 {5.9k*kr}
Vw7 w7_source 0 pwl( 0 0 1800p 0 1810p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd}
+ 7825p {vdd} 7835p 0 8270p 0 8280p {vdd} )
Rw7 w7_source w7 {5.9k*kr}
Vw8 w8_source 0 pwl( 0 0 2000p 0 2010p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd}
+ 7825p {vdd} 7835p 0 8270p 0 8280p {vdd} )
Rw8 w8_source w8 {5.9k*kr}
Vw9 w9_source 0 pwl( 0 0 2200p 0 2210p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd}
+ 7825p {vdd} 7835p 0 8270p 0 8280p {vdd} )
Rw9 w9_source w9 {5.9k*kr}
Vw10 w10_source 0 pwl( 0 0 2400p 0 2410p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd}
+ 7825p {vdd} 7835p 0 8270p 0 8280p {vdd} )
Rw10 w10_source w10 {5.9k*kr}
Vw11 w11_source 0 pwl( 0 0 2600p 0 2610p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd}
+ 7825p {vdd} 7835p 0 8270p 0 8280p {vdd} )
Rw11 w11_source w11 {5.9k*kr}
Vw12 w12_source 0 pwl( 0 0 2800p 0 2810p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd}
+ 7825p {vdd} 7835p 0 8270p 0 8280p {vdd} )
Rw12 w12_source w12 {5.9k*kr}
Vw13 w13_source 0 pwl( 0 0 3000p 0 3010p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd}
+ 7825p {vdd} 7835p 0 8270p 0 8280p {vdd} )
Rw13 w13_source w13 {5.9k*kr}
Vw14 w14_source 0 pwl( 0 0 3200p 0 3210p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd}
+ 7825p {vdd} 7835p 0 8270p 0 8280p {vdd} )
Rw14 w14_source w14 {5.9k*kr}
Vw15 w15_source 0 pwl( 0 0 3400p 0 3410p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd}
+ 7825p {vdd} 7835p 0 8270p 0 8280p {vdd} )
Rw15 w15_source w15 {5.9k*kr}
Vw16 w16_source 0 pwl( 0 0 3600p 0 3610p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd} )
Rw16 w16_source w16 {5.9k*kr}
Vw17 w17_source 0 pwl( 0 0 3800p 0 3810p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd} )
Rw17 w17_source w17 {5.9k*kr}
Vw18 w18_source 0 pwl( 0 0 4000p 0 4010p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd} )
Rw18 w18_source w18 {5.9k*kr}
Vw19 w19_source 0 pwl( 0 0 4200p 0 4210p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd} )
Rw19 w19_source w19 {5.9k*kr}
Vw20 w20_source 0 pwl( 0 0 4400p 0 4410p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd} )
Rw20 w20_source w20 {5.9k*kr}
Vw21 w21_source 0 pwl( 0 0 4600p 0 4610p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd} )
Rw21 w21_source w21 {5.9k*kr}
Vw22 w22_source 0 pwl( 0 0 4800p 0 4810p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd} )
Rw22 w22_source w22 {5.9k*kr}
Vw23 w23_source 0 pwl( 0 0 5000p 0 5010p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd} )
Rw23 w23_source w23 {5.9k*kr}
Vw24 w24_source 0 pwl( 0 0 5200p 0 5210p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd} )
Rw24 w24_source w24 {5.9k*kr}
Vw25 w25_source 0 pwl( 0 0 5400p 0 5410p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd} )
Rw25 w25_source w25 {5.9k*kr}
Vw26 w26_source 0 pwl( 0 0 5600p 0 5610p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd} )
Rw26 w26_source w26 {5.9k*kr}
Vw27 w27_source 0 pwl( 0 0 5800p 0 5810p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd} )
Rw27 w27_source w27 {5.9k*kr}
Vw28 w28_source 0 pwl( 0 0 6000p 0 6010p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd} )
Rw28 w28_source w28 {5.9k*kr}
Vw29 w29_source 0 pwl( 0 0 6200p 0 6210p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd} )
Rw29 w29_source w29 {5.9k*kr}
Vw30 w30_source 0 pwl( 0 0 6400p 0 6410p {vdd} 7000p {vdd} 7010p 0 7600p 0 7610p {vdd} )
Rw30 w30_source w30 {5.9k*kr}
Vw31 w31_source 0 pwl( 0 0 6600p 0 6610p {vdd} 7200p {vdd} 7210p 0 7600p 0 7610p {vdd}
+ 8270p {vdd} 8280p 0 8970p 0 8980p {vdd} )
Rw31 w31_source w31 {5.9k*kr}

* line under test
Xcoarse pulse ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 tb0 tb1 tb2 tb3 tb4 tb5
+ tb6 tb7 tb8 tb9 tb10 tb11 0 ca cb far mid tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10
+ tq11 tq12 tq13 tq14 tq15 tq16 tq17 tq18 tq19 tq20 tq21 tq22 tq23 tq24 tq25 vdd 0
+ dcc_coarse_line
Xfine ca cb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20
+ w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 evt vdd 0 dcc_fine_line

* loads of the neighbouring blocks
Xload_evt 0 vdd evt evt_load INVx1_ASAP7_75t_R
Xload_far1 0 vdd far far_load1 INVx1_ASAP7_75t_R
Xload_far2 0 vdd far far_load2 INVx1_ASAP7_75t_R
Xload_mid 0 vdd mid mid_load INVx1_ASAP7_75t_R
Cw_ca ca 0 {cwire*kc}
Cw_cb cb 0 {cwire*kc}
Cw_evt evt 0 {cwire*kc}
Cw_far far 0 {cwire*kc}
Cw_mid mid 0 {cwire*kc}

.control
set num_threads=1
tran 1p 9695p 0 1p
let half = 0.5*v(vdd)[0]

* pulse times and codes, fine codes of unit 0 in order
let count = 41
let pulse_time = vector(count)
let codes = vector(count)
let pulse_time[0] = 225e-12
let codes[0] = 0
let pulse_time[1] = 425e-12
let codes[1] = 1
let pulse_time[2] = 625e-12
let codes[2] = 2
let pulse_time[3] = 825e-12
let codes[3] = 3
let pulse_time[4] = 1025e-12
let codes[4] = 4
let pulse_time[5] = 1225e-12
let codes[5] = 5
let pulse_time[6] = 1425e-12
let codes[6] = 6
let pulse_time[7] = 1625e-12
let codes[7] = 7
let pulse_time[8] = 1825e-12
let codes[8] = 8
let pulse_time[9] = 2025e-12
let codes[9] = 9
let pulse_time[10] = 2225e-12
let codes[10] = 10
let pulse_time[11] = 2425e-12
let codes[11] = 11
let pulse_time[12] = 2625e-12
let codes[12] = 12
let pulse_time[13] = 2825e-12
let codes[13] = 13
let pulse_time[14] = 3025e-12
let codes[14] = 14
let pulse_time[15] = 3225e-12
let codes[15] = 15
let pulse_time[16] = 3425e-12
let codes[16] = 16
let pulse_time[17] = 3625e-12
let codes[17] = 17
let pulse_time[18] = 3825e-12
let codes[18] = 18
let pulse_time[19] = 4025e-12
let codes[19] = 19
let pulse_time[20] = 4225e-12
let codes[20] = 20
let pulse_time[21] = 4425e-12
let codes[21] = 21
let pulse_time[22] = 4625e-12
let codes[22] = 22
let pulse_time[23] = 4825e-12
let codes[23] = 23
let pulse_time[24] = 5025e-12
let codes[24] = 24
let pulse_time[25] = 5225e-12
let codes[25] = 25
let pulse_time[26] = 5425e-12
let codes[26] = 26
let pulse_time[27] = 5625e-12
let codes[27] = 27
let pulse_time[28] = 5825e-12
let codes[28] = 28
let pulse_time[29] = 6025e-12
let codes[29] = 29
let pulse_time[30] = 6225e-12
let codes[30] = 30
let pulse_time[31] = 6425e-12
let codes[31] = 31
let pulse_time[32] = 6625e-12
let codes[32] = 32
let pulse_time[33] = 6825e-12
let codes[33] = 33
let pulse_time[34] = 7025e-12
let codes[34] = 63
let pulse_time[35] = 7225e-12
let codes[35] = 64
let pulse_time[36] = 7425e-12
let codes[36] = 65
let pulse_time[37] = 7625e-12
let codes[37] = 100
let pulse_time[38] = 7850e-12
let codes[38] = 368
let pulse_time[39] = 8295e-12
let codes[39] = 735
let pulse_time[40] = 8995e-12
let codes[40] = 736
let delay = vector(count)
let failed = 0
let overlapped = 0
let run_end = 9695e-12

* pass delay in each slot
let i = 0
while i < count
  let from = pulse_time[i]
  let value = codes[i]
  let pass = -1
  meas tran pass trig v(pulse) val=$&half rise=1 td=$&from targ v(evt) val=$&half rise=1 td=$&from
  if pass <= 0
    let failed = failed + 1
  end

  * A pass that ends after the next code write ran into the next slot.
  if i < count - 1
    let room = pulse_time[i+1] - 25e-12 - from
  else
    let room = run_end - from
  end
  if pass >= room
    let overlapped = overlapped + 1
  end
  let delay[i] = pass
  let shown = 1e12*pass
  echo "code $&value pass $&shown ps"
  let i = i + 1
end

* pulse width left at evt on the longest code
let from = pulse_time[count-1]
let width = -1
meas tran width trig v(evt) val=$&half rise=1 td=$&from targ v(evt) val=$&half fall=1 td=$&from

* edges on ca and cb, one per pass on a turned chain and none otherwise
let ca_high = v(ca) gt half
let cb_high = v(cb) gt half
let points = length(ca_high)
let ca_step = ca_high[1,points-1] - ca_high[0,points-2]
let cb_step = cb_high[1,points-1] - cb_high[0,points-2]
let ca_rises = mean(ca_step gt 0)*(points-1)
let cb_rises = mean(cb_step gt 0)*(points-1)
let idle_edges = abs(ca_rises - 41) + abs(cb_rises - 42)

* figures
if (failed = 0) and (overlapped = 0)
  let line_min_ps = 1e12*delay[0]
  let line_max_ps = 1e12*delay[40]
  let unit_ps = 1e12*(delay[40]-delay[0])/23
  let unit_ab_ps = 1e12*(delay[32]-delay[0])
  let unit_ba_ps = 1e12*(delay[35]-delay[32])
  let step_max = delay[1]-delay[0]
  let step_min = step_max
  let step = delay[2]-delay[1]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[3]-delay[2]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[4]-delay[3]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[5]-delay[4]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[6]-delay[5]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[7]-delay[6]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[8]-delay[7]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[9]-delay[8]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[10]-delay[9]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[11]-delay[10]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[12]-delay[11]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[13]-delay[12]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[14]-delay[13]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[15]-delay[14]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[16]-delay[15]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[17]-delay[16]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[18]-delay[17]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[19]-delay[18]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[20]-delay[19]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[21]-delay[20]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[22]-delay[21]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[23]-delay[22]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[24]-delay[23]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[25]-delay[24]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[26]-delay[25]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[27]-delay[26]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[28]-delay[27]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[29]-delay[28]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[30]-delay[29]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[31]-delay[30]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[32]-delay[31]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[33]-delay[32]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[35]-delay[34]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[36]-delay[35]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delay[40]-delay[39]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let fine_step_max_ps = 1e12*step_max
  let fine_step_min_ps = 1e12*step_min
  echo "line_min_ps = $&line_min_ps"
  echo "line_max_ps = $&line_max_ps"
  echo "unit_ps = $&unit_ps"
  echo "unit_ab_ps = $&unit_ab_ps"
  echo "unit_ba_ps = $&unit_ba_ps"
  echo "fine_step_max_ps = $&fine_step_max_ps"
  echo "fine_step_min_ps = $&fine_step_min_ps"
  echo "idle_edges = $&idle_edges"
  if width > 0
    let evt_width_ps = 1e12*width
    echo "evt_width_ps = $&evt_width_ps"
  end
else
  echo "line_quick: $&failed codes gave no evt edge and $&overlapped passes ran into the next slot, no figures"
end
.endc
.end
