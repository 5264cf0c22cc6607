line quick sweep, pulse to evt at selected codes
* ============================================================================
* line_quick.sp              pass delay of the line at selected codes
* ============================================================================

.option method=trap

Vdd vdd 0 {vdd}

* pulses shaped like the pulse generator output, 35 ps at half swing
Vpulse pulse 0 pwl( 0 0 25p 0 35p {vdd} 60p {vdd} 70p 0
+ 157p 0 167p {vdd} 192p {vdd} 202p 0 289p 0 299p {vdd} 324p {vdd} 334p 0
+ 421p 0 431p {vdd} 456p {vdd} 466p 0 553p 0 563p {vdd} 588p {vdd} 598p 0
+ 685p 0 695p {vdd} 720p {vdd} 730p 0 817p 0 827p {vdd} 852p {vdd} 862p 0
+ 949p 0 959p {vdd} 984p {vdd} 994p 0 1081p 0 1091p {vdd} 1116p {vdd} 1126p 0
+ 1213p 0 1223p {vdd} 1248p {vdd} 1258p 0 1345p 0 1355p {vdd} 1380p {vdd} 1390p 0
+ 1477p 0 1487p {vdd} 1512p {vdd} 1522p 0 1610p 0 1620p {vdd} 1645p {vdd} 1655p 0
+ 1743p 0 1753p {vdd} 1778p {vdd} 1788p 0 1877p 0 1887p {vdd} 1912p {vdd} 1922p 0
+ 2011p 0 2021p {vdd} 2046p {vdd} 2056p 0 2146p 0 2156p {vdd} 2181p {vdd} 2191p 0
+ 2281p 0 2291p {vdd} 2316p {vdd} 2326p 0 2417p 0 2427p {vdd} 2452p {vdd} 2462p 0
+ 2553p 0 2563p {vdd} 2588p {vdd} 2598p 0 2690p 0 2700p {vdd} 2725p {vdd} 2735p 0
+ 2827p 0 2837p {vdd} 2862p {vdd} 2872p 0 2965p 0 2975p {vdd} 3000p {vdd} 3010p 0
+ 3103p 0 3113p {vdd} 3138p {vdd} 3148p 0 3242p 0 3252p {vdd} 3277p {vdd} 3287p 0
+ 3381p 0 3391p {vdd} 3416p {vdd} 3426p 0 3521p 0 3531p {vdd} 3556p {vdd} 3566p 0
+ 3661p 0 3671p {vdd} 3696p {vdd} 3706p 0 3802p 0 3812p {vdd} 3837p {vdd} 3847p 0
+ 3943p 0 3953p {vdd} 3978p {vdd} 3988p 0 4085p 0 4095p {vdd} 4120p {vdd} 4130p 0
+ 4227p 0 4237p {vdd} 4262p {vdd} 4272p 0 4370p 0 4380p {vdd} 4405p {vdd} 4415p 0
+ 4513p 0 4523p {vdd} 4548p {vdd} 4558p 0 4657p 0 4667p {vdd} 4692p {vdd} 4702p 0
+ 4801p 0 4811p {vdd} 4836p {vdd} 4846p 0 4960p 0 4970p {vdd} 4995p {vdd} 5005p 0
+ 5120p 0 5130p {vdd} 5155p {vdd} 5165p 0 5280p 0 5290p {vdd} 5315p {vdd} 5325p 0
+ 5505p 0 5515p {vdd} 5540p {vdd} 5550p 0 5824p 0 5834p {vdd} 5859p {vdd} 5869p 0
+ 6319p 0 6329p {vdd} 6354p {vdd} 6364p 0 )

* code bits through the output resistance of a kit x1 inverter
* Each code is written 25 ps ahead of its pulse, while the tail of the
* previous pulse may still be in the interpolator. Each measurement window
* opens at its own pulse, so a glitch at a write cannot be taken for evt.
Vta0 ta0_source 0 pwl( 0 {vdd} 4488p {vdd} 4498p 0 )
Rta0 ta0_source ta0 {5.9k*kr}
Vta1 ta1_source 0 pwl( 0 0 4488p 0 4498p {vdd} 5255p {vdd} 5265p 0 )
Rta1 ta1_source ta1 {5.9k*kr}
Vta2 ta2_source 0 pwl( 0 0 5255p 0 5265p {vdd} 5480p {vdd} 5490p 0 )
Rta2 ta2_source ta2 {5.9k*kr}
Vta3 ta3_source 0 pwl( 0 0 )
Rta3 ta3_source ta3 {5.9k*kr}
Vta4 ta4_source 0 pwl( 0 0 )
Rta4 ta4_source ta4 {5.9k*kr}
Vta5 ta5_source 0 pwl( 0 0 )
Rta5 ta5_source ta5 {5.9k*kr}
Vta6 ta6_source 0 pwl( 0 0 5480p 0 5490p {vdd} 5799p {vdd} 5809p 0 )
Rta6 ta6_source ta6 {5.9k*kr}
Vta7 ta7_source 0 pwl( 0 0 )
Rta7 ta7_source ta7 {5.9k*kr}
Vta8 ta8_source 0 pwl( 0 0 )
Rta8 ta8_source ta8 {5.9k*kr}
Vta9 ta9_source 0 pwl( 0 0 )
Rta9 ta9_source ta9 {5.9k*kr}
Vta10 ta10_source 0 pwl( 0 0 )
Rta10 ta10_source ta10 {5.9k*kr}
Vta11 ta11_source 0 pwl( 0 0 5799p 0 5809p {vdd} 6294p {vdd} 6304p 0 )
Rta11 ta11_source ta11 {5.9k*kr}
Vtb0 tb0_source 0 pwl( 0 {vdd} 4935p {vdd} 4945p 0 )
Rtb0 tb0_source tb0 {5.9k*kr}
Vtb1 tb1_source 0 pwl( 0 0 4935p 0 4945p {vdd} 5480p {vdd} 5490p 0 )
Rtb1 tb1_source tb1 {5.9k*kr}
Vtb2 tb2_source 0 pwl( 0 0 )
Rtb2 tb2_source tb2 {5.9k*kr}
Vtb3 tb3_source 0 pwl( 0 0 )
Rtb3 tb3_source tb3 {5.9k*kr}
Vtb4 tb4_source 0 pwl( 0 0 )
Rtb4 tb4_source tb4 {5.9k*kr}
Vtb5 tb5_source 0 pwl( 0 0 5480p 0 5490p {vdd} 5799p {vdd} 5809p 0 )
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
Vtb11 tb11_source 0 pwl( 0 0 5799p 0 5809p {vdd} )
Rtb11 tb11_source tb11 {5.9k*kr}
Vw0 w0_source 0 pwl( 0 0 264p 0 274p {vdd} 4632p {vdd} 4642p 0 5095p 0 5105p {vdd}
+ 5255p {vdd} 5265p 0 5799p 0 5809p {vdd} )
Rw0 w0_source w0 {5.9k*kr}
Vw1 w1_source 0 pwl( 0 0 396p 0 406p {vdd} 4776p {vdd} 4786p 0 5799p 0 5809p {vdd} )
Rw1 w1_source w1 {5.9k*kr}
Vw2 w2_source 0 pwl( 0 0 528p 0 538p {vdd} 4776p {vdd} 4786p 0 5799p 0 5809p {vdd} )
Rw2 w2_source w2 {5.9k*kr}
Vw3 w3_source 0 pwl( 0 0 660p 0 670p {vdd} 4776p {vdd} 4786p 0 5799p 0 5809p {vdd} )
Rw3 w3_source w3 {5.9k*kr}
Vw4 w4_source 0 pwl( 0 0 792p 0 802p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd}
+ 5480p {vdd} 5490p 0 5799p 0 5809p {vdd} )
Rw4 w4_source w4 {5.9k*kr}
Vw5 w5_source 0 pwl( 0 0 924p 0 934p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd}
+ 5480p {vdd} 5490p 0 5799p 0 5809p {vdd} )
Rw5 w5_source w5 {5.9k*kr}
Vw6 w6_source 0 pwl( 0 0 1056p 0 1066p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd}
+ 5480p {vdd} 5490p 0 5799p 0 5809p {vdd} )
Rw6 w6_source w6 {5.9k*kr}
Vw7 w7_source 0 pwl( 0 0 1188p 0 1198p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd}
+ 5480p {vdd} 5490p 0 5799p 0 5809p {vdd} )
Rw7 w7_source w7 {5.9k*kr}
Vw8 w8_source 0 pwl( 0 0 1320p 0 1330p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd}
+ 5480p {vdd} 5490p 0 5799p 0 5809p {vdd} )
Rw8 w8_source w8 {5.9k*kr}
Vw9 w9_source 0 pwl( 0 0 1452p 0 1462p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd}
+ 5480p {vdd} 5490p 0 5799p 0 5809p {vdd} )
Rw9 w9_source w9 {5.9k*kr}
Vw10 w10_source 0 pwl( 0 0 1585p 0 1595p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd}
+ 5480p {vdd} 5490p 0 5799p 0 5809p {vdd} )
Rw10 w10_source w10 {5.9k*kr}
Vw11 w11_source 0 pwl( 0 0 1718p 0 1728p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd}
+ 5480p {vdd} 5490p 0 5799p 0 5809p {vdd} )
Rw11 w11_source w11 {5.9k*kr}
Vw12 w12_source 0 pwl( 0 0 1852p 0 1862p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd}
+ 5480p {vdd} 5490p 0 5799p 0 5809p {vdd} )
Rw12 w12_source w12 {5.9k*kr}
Vw13 w13_source 0 pwl( 0 0 1986p 0 1996p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd}
+ 5480p {vdd} 5490p 0 5799p 0 5809p {vdd} )
Rw13 w13_source w13 {5.9k*kr}
Vw14 w14_source 0 pwl( 0 0 2121p 0 2131p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd}
+ 5480p {vdd} 5490p 0 5799p 0 5809p {vdd} )
Rw14 w14_source w14 {5.9k*kr}
Vw15 w15_source 0 pwl( 0 0 2256p 0 2266p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd}
+ 5480p {vdd} 5490p 0 5799p 0 5809p {vdd} )
Rw15 w15_source w15 {5.9k*kr}
Vw16 w16_source 0 pwl( 0 0 2392p 0 2402p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd} )
Rw16 w16_source w16 {5.9k*kr}
Vw17 w17_source 0 pwl( 0 0 2528p 0 2538p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd} )
Rw17 w17_source w17 {5.9k*kr}
Vw18 w18_source 0 pwl( 0 0 2665p 0 2675p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd} )
Rw18 w18_source w18 {5.9k*kr}
Vw19 w19_source 0 pwl( 0 0 2802p 0 2812p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd} )
Rw19 w19_source w19 {5.9k*kr}
Vw20 w20_source 0 pwl( 0 0 2940p 0 2950p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd} )
Rw20 w20_source w20 {5.9k*kr}
Vw21 w21_source 0 pwl( 0 0 3078p 0 3088p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd} )
Rw21 w21_source w21 {5.9k*kr}
Vw22 w22_source 0 pwl( 0 0 3217p 0 3227p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd} )
Rw22 w22_source w22 {5.9k*kr}
Vw23 w23_source 0 pwl( 0 0 3356p 0 3366p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd} )
Rw23 w23_source w23 {5.9k*kr}
Vw24 w24_source 0 pwl( 0 0 3496p 0 3506p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd} )
Rw24 w24_source w24 {5.9k*kr}
Vw25 w25_source 0 pwl( 0 0 3636p 0 3646p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd} )
Rw25 w25_source w25 {5.9k*kr}
Vw26 w26_source 0 pwl( 0 0 3777p 0 3787p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd} )
Rw26 w26_source w26 {5.9k*kr}
Vw27 w27_source 0 pwl( 0 0 3918p 0 3928p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd} )
Rw27 w27_source w27 {5.9k*kr}
Vw28 w28_source 0 pwl( 0 0 4060p 0 4070p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd} )
Rw28 w28_source w28 {5.9k*kr}
Vw29 w29_source 0 pwl( 0 0 4202p 0 4212p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd} )
Rw29 w29_source w29 {5.9k*kr}
Vw30 w30_source 0 pwl( 0 0 4345p 0 4355p {vdd} 4776p {vdd} 4786p 0 5255p 0 5265p {vdd} )
Rw30 w30_source w30 {5.9k*kr}
Vw31 w31_source 0 pwl( 0 0 4488p 0 4498p {vdd} 4935p {vdd} 4945p 0 5255p 0 5265p {vdd}
+ 5799p {vdd} 5809p 0 6294p 0 6304p {vdd} )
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
tran 1p 6890p 0 1p
let half = 0.5*v(vdd)[0]

* pulse times and codes, fine codes of unit 0 in order
let count = 41
let pulse_time = vector(count)
let codes = vector(count)
let pulse_time[0] = 157e-12
let codes[0] = 0
let pulse_time[1] = 289e-12
let codes[1] = 1
let pulse_time[2] = 421e-12
let codes[2] = 2
let pulse_time[3] = 553e-12
let codes[3] = 3
let pulse_time[4] = 685e-12
let codes[4] = 4
let pulse_time[5] = 817e-12
let codes[5] = 5
let pulse_time[6] = 949e-12
let codes[6] = 6
let pulse_time[7] = 1081e-12
let codes[7] = 7
let pulse_time[8] = 1213e-12
let codes[8] = 8
let pulse_time[9] = 1345e-12
let codes[9] = 9
let pulse_time[10] = 1477e-12
let codes[10] = 10
let pulse_time[11] = 1610e-12
let codes[11] = 11
let pulse_time[12] = 1743e-12
let codes[12] = 12
let pulse_time[13] = 1877e-12
let codes[13] = 13
let pulse_time[14] = 2011e-12
let codes[14] = 14
let pulse_time[15] = 2146e-12
let codes[15] = 15
let pulse_time[16] = 2281e-12
let codes[16] = 16
let pulse_time[17] = 2417e-12
let codes[17] = 17
let pulse_time[18] = 2553e-12
let codes[18] = 18
let pulse_time[19] = 2690e-12
let codes[19] = 19
let pulse_time[20] = 2827e-12
let codes[20] = 20
let pulse_time[21] = 2965e-12
let codes[21] = 21
let pulse_time[22] = 3103e-12
let codes[22] = 22
let pulse_time[23] = 3242e-12
let codes[23] = 23
let pulse_time[24] = 3381e-12
let codes[24] = 24
let pulse_time[25] = 3521e-12
let codes[25] = 25
let pulse_time[26] = 3661e-12
let codes[26] = 26
let pulse_time[27] = 3802e-12
let codes[27] = 27
let pulse_time[28] = 3943e-12
let codes[28] = 28
let pulse_time[29] = 4085e-12
let codes[29] = 29
let pulse_time[30] = 4227e-12
let codes[30] = 30
let pulse_time[31] = 4370e-12
let codes[31] = 31
let pulse_time[32] = 4513e-12
let codes[32] = 32
let pulse_time[33] = 4657e-12
let codes[33] = 33
let pulse_time[34] = 4801e-12
let codes[34] = 63
let pulse_time[35] = 4960e-12
let codes[35] = 64
let pulse_time[36] = 5120e-12
let codes[36] = 65
let pulse_time[37] = 5280e-12
let codes[37] = 100
let pulse_time[38] = 5505e-12
let codes[38] = 368
let pulse_time[39] = 5824e-12
let codes[39] = 735
let pulse_time[40] = 6319e-12
let codes[40] = 736
let delay = vector(count)
let failed = 0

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
if failed = 0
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
  echo "line_quick: $&failed codes gave no evt edge, no figures"
end
.endc
.end
