* ============================================================================
* dcc_fine_line.sp            32-pair interpolator between ca and cb
* ============================================================================

* ----------------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------------
.subckt dcc_fine_line ca cb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+ w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 evt vdd vss

* Each pair drives sum from cb when its weight is 1, else from ca.
* Drivers are 1 fin at 46 nm, so that sum and the ca and cb edges are
* slower than the unit spacing and the 32 steps stay near equal.
* Weight inverters are 1 fin, since the weights settle before a pass.

* pair 0
Nwp0 weight_bar0 w0 vdd vdd pmos_slvt nfin=1 l=20n
Nwn0 weight_bar0 w0 vss vss nmos_slvt nfin=1 l=20n
Nap0 a_upper0 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep0 sum w0 a_upper0 vdd pmos_slvt nfin=1 l=46n
Naen0 sum weight_bar0 a_lower0 vss nmos_slvt nfin=1 l=46n
Nan0 a_lower0 ca vss vss nmos_slvt nfin=1 l=46n
Nbp0 b_upper0 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep0 sum weight_bar0 b_upper0 vdd pmos_slvt nfin=1 l=46n
Nben0 sum w0 b_lower0 vss nmos_slvt nfin=1 l=46n
Nbn0 b_lower0 cb vss vss nmos_slvt nfin=1 l=46n

* pair 1
Nwp1 weight_bar1 w1 vdd vdd pmos_slvt nfin=1 l=20n
Nwn1 weight_bar1 w1 vss vss nmos_slvt nfin=1 l=20n
Nap1 a_upper1 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep1 sum w1 a_upper1 vdd pmos_slvt nfin=1 l=46n
Naen1 sum weight_bar1 a_lower1 vss nmos_slvt nfin=1 l=46n
Nan1 a_lower1 ca vss vss nmos_slvt nfin=1 l=46n
Nbp1 b_upper1 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep1 sum weight_bar1 b_upper1 vdd pmos_slvt nfin=1 l=46n
Nben1 sum w1 b_lower1 vss nmos_slvt nfin=1 l=46n
Nbn1 b_lower1 cb vss vss nmos_slvt nfin=1 l=46n

* pair 2
Nwp2 weight_bar2 w2 vdd vdd pmos_slvt nfin=1 l=20n
Nwn2 weight_bar2 w2 vss vss nmos_slvt nfin=1 l=20n
Nap2 a_upper2 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep2 sum w2 a_upper2 vdd pmos_slvt nfin=1 l=46n
Naen2 sum weight_bar2 a_lower2 vss nmos_slvt nfin=1 l=46n
Nan2 a_lower2 ca vss vss nmos_slvt nfin=1 l=46n
Nbp2 b_upper2 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep2 sum weight_bar2 b_upper2 vdd pmos_slvt nfin=1 l=46n
Nben2 sum w2 b_lower2 vss nmos_slvt nfin=1 l=46n
Nbn2 b_lower2 cb vss vss nmos_slvt nfin=1 l=46n

* pair 3
Nwp3 weight_bar3 w3 vdd vdd pmos_slvt nfin=1 l=20n
Nwn3 weight_bar3 w3 vss vss nmos_slvt nfin=1 l=20n
Nap3 a_upper3 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep3 sum w3 a_upper3 vdd pmos_slvt nfin=1 l=46n
Naen3 sum weight_bar3 a_lower3 vss nmos_slvt nfin=1 l=46n
Nan3 a_lower3 ca vss vss nmos_slvt nfin=1 l=46n
Nbp3 b_upper3 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep3 sum weight_bar3 b_upper3 vdd pmos_slvt nfin=1 l=46n
Nben3 sum w3 b_lower3 vss nmos_slvt nfin=1 l=46n
Nbn3 b_lower3 cb vss vss nmos_slvt nfin=1 l=46n

* pair 4
Nwp4 weight_bar4 w4 vdd vdd pmos_slvt nfin=1 l=20n
Nwn4 weight_bar4 w4 vss vss nmos_slvt nfin=1 l=20n
Nap4 a_upper4 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep4 sum w4 a_upper4 vdd pmos_slvt nfin=1 l=46n
Naen4 sum weight_bar4 a_lower4 vss nmos_slvt nfin=1 l=46n
Nan4 a_lower4 ca vss vss nmos_slvt nfin=1 l=46n
Nbp4 b_upper4 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep4 sum weight_bar4 b_upper4 vdd pmos_slvt nfin=1 l=46n
Nben4 sum w4 b_lower4 vss nmos_slvt nfin=1 l=46n
Nbn4 b_lower4 cb vss vss nmos_slvt nfin=1 l=46n

* pair 5
Nwp5 weight_bar5 w5 vdd vdd pmos_slvt nfin=1 l=20n
Nwn5 weight_bar5 w5 vss vss nmos_slvt nfin=1 l=20n
Nap5 a_upper5 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep5 sum w5 a_upper5 vdd pmos_slvt nfin=1 l=46n
Naen5 sum weight_bar5 a_lower5 vss nmos_slvt nfin=1 l=46n
Nan5 a_lower5 ca vss vss nmos_slvt nfin=1 l=46n
Nbp5 b_upper5 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep5 sum weight_bar5 b_upper5 vdd pmos_slvt nfin=1 l=46n
Nben5 sum w5 b_lower5 vss nmos_slvt nfin=1 l=46n
Nbn5 b_lower5 cb vss vss nmos_slvt nfin=1 l=46n

* pair 6
Nwp6 weight_bar6 w6 vdd vdd pmos_slvt nfin=1 l=20n
Nwn6 weight_bar6 w6 vss vss nmos_slvt nfin=1 l=20n
Nap6 a_upper6 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep6 sum w6 a_upper6 vdd pmos_slvt nfin=1 l=46n
Naen6 sum weight_bar6 a_lower6 vss nmos_slvt nfin=1 l=46n
Nan6 a_lower6 ca vss vss nmos_slvt nfin=1 l=46n
Nbp6 b_upper6 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep6 sum weight_bar6 b_upper6 vdd pmos_slvt nfin=1 l=46n
Nben6 sum w6 b_lower6 vss nmos_slvt nfin=1 l=46n
Nbn6 b_lower6 cb vss vss nmos_slvt nfin=1 l=46n

* pair 7
Nwp7 weight_bar7 w7 vdd vdd pmos_slvt nfin=1 l=20n
Nwn7 weight_bar7 w7 vss vss nmos_slvt nfin=1 l=20n
Nap7 a_upper7 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep7 sum w7 a_upper7 vdd pmos_slvt nfin=1 l=46n
Naen7 sum weight_bar7 a_lower7 vss nmos_slvt nfin=1 l=46n
Nan7 a_lower7 ca vss vss nmos_slvt nfin=1 l=46n
Nbp7 b_upper7 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep7 sum weight_bar7 b_upper7 vdd pmos_slvt nfin=1 l=46n
Nben7 sum w7 b_lower7 vss nmos_slvt nfin=1 l=46n
Nbn7 b_lower7 cb vss vss nmos_slvt nfin=1 l=46n

* pair 8
Nwp8 weight_bar8 w8 vdd vdd pmos_slvt nfin=1 l=20n
Nwn8 weight_bar8 w8 vss vss nmos_slvt nfin=1 l=20n
Nap8 a_upper8 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep8 sum w8 a_upper8 vdd pmos_slvt nfin=1 l=46n
Naen8 sum weight_bar8 a_lower8 vss nmos_slvt nfin=1 l=46n
Nan8 a_lower8 ca vss vss nmos_slvt nfin=1 l=46n
Nbp8 b_upper8 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep8 sum weight_bar8 b_upper8 vdd pmos_slvt nfin=1 l=46n
Nben8 sum w8 b_lower8 vss nmos_slvt nfin=1 l=46n
Nbn8 b_lower8 cb vss vss nmos_slvt nfin=1 l=46n

* pair 9
Nwp9 weight_bar9 w9 vdd vdd pmos_slvt nfin=1 l=20n
Nwn9 weight_bar9 w9 vss vss nmos_slvt nfin=1 l=20n
Nap9 a_upper9 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep9 sum w9 a_upper9 vdd pmos_slvt nfin=1 l=46n
Naen9 sum weight_bar9 a_lower9 vss nmos_slvt nfin=1 l=46n
Nan9 a_lower9 ca vss vss nmos_slvt nfin=1 l=46n
Nbp9 b_upper9 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep9 sum weight_bar9 b_upper9 vdd pmos_slvt nfin=1 l=46n
Nben9 sum w9 b_lower9 vss nmos_slvt nfin=1 l=46n
Nbn9 b_lower9 cb vss vss nmos_slvt nfin=1 l=46n

* pair 10
Nwp10 weight_bar10 w10 vdd vdd pmos_slvt nfin=1 l=20n
Nwn10 weight_bar10 w10 vss vss nmos_slvt nfin=1 l=20n
Nap10 a_upper10 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep10 sum w10 a_upper10 vdd pmos_slvt nfin=1 l=46n
Naen10 sum weight_bar10 a_lower10 vss nmos_slvt nfin=1 l=46n
Nan10 a_lower10 ca vss vss nmos_slvt nfin=1 l=46n
Nbp10 b_upper10 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep10 sum weight_bar10 b_upper10 vdd pmos_slvt nfin=1 l=46n
Nben10 sum w10 b_lower10 vss nmos_slvt nfin=1 l=46n
Nbn10 b_lower10 cb vss vss nmos_slvt nfin=1 l=46n

* pair 11
Nwp11 weight_bar11 w11 vdd vdd pmos_slvt nfin=1 l=20n
Nwn11 weight_bar11 w11 vss vss nmos_slvt nfin=1 l=20n
Nap11 a_upper11 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep11 sum w11 a_upper11 vdd pmos_slvt nfin=1 l=46n
Naen11 sum weight_bar11 a_lower11 vss nmos_slvt nfin=1 l=46n
Nan11 a_lower11 ca vss vss nmos_slvt nfin=1 l=46n
Nbp11 b_upper11 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep11 sum weight_bar11 b_upper11 vdd pmos_slvt nfin=1 l=46n
Nben11 sum w11 b_lower11 vss nmos_slvt nfin=1 l=46n
Nbn11 b_lower11 cb vss vss nmos_slvt nfin=1 l=46n

* pair 12
Nwp12 weight_bar12 w12 vdd vdd pmos_slvt nfin=1 l=20n
Nwn12 weight_bar12 w12 vss vss nmos_slvt nfin=1 l=20n
Nap12 a_upper12 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep12 sum w12 a_upper12 vdd pmos_slvt nfin=1 l=46n
Naen12 sum weight_bar12 a_lower12 vss nmos_slvt nfin=1 l=46n
Nan12 a_lower12 ca vss vss nmos_slvt nfin=1 l=46n
Nbp12 b_upper12 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep12 sum weight_bar12 b_upper12 vdd pmos_slvt nfin=1 l=46n
Nben12 sum w12 b_lower12 vss nmos_slvt nfin=1 l=46n
Nbn12 b_lower12 cb vss vss nmos_slvt nfin=1 l=46n

* pair 13
Nwp13 weight_bar13 w13 vdd vdd pmos_slvt nfin=1 l=20n
Nwn13 weight_bar13 w13 vss vss nmos_slvt nfin=1 l=20n
Nap13 a_upper13 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep13 sum w13 a_upper13 vdd pmos_slvt nfin=1 l=46n
Naen13 sum weight_bar13 a_lower13 vss nmos_slvt nfin=1 l=46n
Nan13 a_lower13 ca vss vss nmos_slvt nfin=1 l=46n
Nbp13 b_upper13 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep13 sum weight_bar13 b_upper13 vdd pmos_slvt nfin=1 l=46n
Nben13 sum w13 b_lower13 vss nmos_slvt nfin=1 l=46n
Nbn13 b_lower13 cb vss vss nmos_slvt nfin=1 l=46n

* pair 14
Nwp14 weight_bar14 w14 vdd vdd pmos_slvt nfin=1 l=20n
Nwn14 weight_bar14 w14 vss vss nmos_slvt nfin=1 l=20n
Nap14 a_upper14 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep14 sum w14 a_upper14 vdd pmos_slvt nfin=1 l=46n
Naen14 sum weight_bar14 a_lower14 vss nmos_slvt nfin=1 l=46n
Nan14 a_lower14 ca vss vss nmos_slvt nfin=1 l=46n
Nbp14 b_upper14 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep14 sum weight_bar14 b_upper14 vdd pmos_slvt nfin=1 l=46n
Nben14 sum w14 b_lower14 vss nmos_slvt nfin=1 l=46n
Nbn14 b_lower14 cb vss vss nmos_slvt nfin=1 l=46n

* pair 15
Nwp15 weight_bar15 w15 vdd vdd pmos_slvt nfin=1 l=20n
Nwn15 weight_bar15 w15 vss vss nmos_slvt nfin=1 l=20n
Nap15 a_upper15 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep15 sum w15 a_upper15 vdd pmos_slvt nfin=1 l=46n
Naen15 sum weight_bar15 a_lower15 vss nmos_slvt nfin=1 l=46n
Nan15 a_lower15 ca vss vss nmos_slvt nfin=1 l=46n
Nbp15 b_upper15 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep15 sum weight_bar15 b_upper15 vdd pmos_slvt nfin=1 l=46n
Nben15 sum w15 b_lower15 vss nmos_slvt nfin=1 l=46n
Nbn15 b_lower15 cb vss vss nmos_slvt nfin=1 l=46n

* pair 16
Nwp16 weight_bar16 w16 vdd vdd pmos_slvt nfin=1 l=20n
Nwn16 weight_bar16 w16 vss vss nmos_slvt nfin=1 l=20n
Nap16 a_upper16 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep16 sum w16 a_upper16 vdd pmos_slvt nfin=1 l=46n
Naen16 sum weight_bar16 a_lower16 vss nmos_slvt nfin=1 l=46n
Nan16 a_lower16 ca vss vss nmos_slvt nfin=1 l=46n
Nbp16 b_upper16 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep16 sum weight_bar16 b_upper16 vdd pmos_slvt nfin=1 l=46n
Nben16 sum w16 b_lower16 vss nmos_slvt nfin=1 l=46n
Nbn16 b_lower16 cb vss vss nmos_slvt nfin=1 l=46n

* pair 17
Nwp17 weight_bar17 w17 vdd vdd pmos_slvt nfin=1 l=20n
Nwn17 weight_bar17 w17 vss vss nmos_slvt nfin=1 l=20n
Nap17 a_upper17 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep17 sum w17 a_upper17 vdd pmos_slvt nfin=1 l=46n
Naen17 sum weight_bar17 a_lower17 vss nmos_slvt nfin=1 l=46n
Nan17 a_lower17 ca vss vss nmos_slvt nfin=1 l=46n
Nbp17 b_upper17 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep17 sum weight_bar17 b_upper17 vdd pmos_slvt nfin=1 l=46n
Nben17 sum w17 b_lower17 vss nmos_slvt nfin=1 l=46n
Nbn17 b_lower17 cb vss vss nmos_slvt nfin=1 l=46n

* pair 18
Nwp18 weight_bar18 w18 vdd vdd pmos_slvt nfin=1 l=20n
Nwn18 weight_bar18 w18 vss vss nmos_slvt nfin=1 l=20n
Nap18 a_upper18 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep18 sum w18 a_upper18 vdd pmos_slvt nfin=1 l=46n
Naen18 sum weight_bar18 a_lower18 vss nmos_slvt nfin=1 l=46n
Nan18 a_lower18 ca vss vss nmos_slvt nfin=1 l=46n
Nbp18 b_upper18 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep18 sum weight_bar18 b_upper18 vdd pmos_slvt nfin=1 l=46n
Nben18 sum w18 b_lower18 vss nmos_slvt nfin=1 l=46n
Nbn18 b_lower18 cb vss vss nmos_slvt nfin=1 l=46n

* pair 19
Nwp19 weight_bar19 w19 vdd vdd pmos_slvt nfin=1 l=20n
Nwn19 weight_bar19 w19 vss vss nmos_slvt nfin=1 l=20n
Nap19 a_upper19 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep19 sum w19 a_upper19 vdd pmos_slvt nfin=1 l=46n
Naen19 sum weight_bar19 a_lower19 vss nmos_slvt nfin=1 l=46n
Nan19 a_lower19 ca vss vss nmos_slvt nfin=1 l=46n
Nbp19 b_upper19 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep19 sum weight_bar19 b_upper19 vdd pmos_slvt nfin=1 l=46n
Nben19 sum w19 b_lower19 vss nmos_slvt nfin=1 l=46n
Nbn19 b_lower19 cb vss vss nmos_slvt nfin=1 l=46n

* pair 20
Nwp20 weight_bar20 w20 vdd vdd pmos_slvt nfin=1 l=20n
Nwn20 weight_bar20 w20 vss vss nmos_slvt nfin=1 l=20n
Nap20 a_upper20 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep20 sum w20 a_upper20 vdd pmos_slvt nfin=1 l=46n
Naen20 sum weight_bar20 a_lower20 vss nmos_slvt nfin=1 l=46n
Nan20 a_lower20 ca vss vss nmos_slvt nfin=1 l=46n
Nbp20 b_upper20 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep20 sum weight_bar20 b_upper20 vdd pmos_slvt nfin=1 l=46n
Nben20 sum w20 b_lower20 vss nmos_slvt nfin=1 l=46n
Nbn20 b_lower20 cb vss vss nmos_slvt nfin=1 l=46n

* pair 21
Nwp21 weight_bar21 w21 vdd vdd pmos_slvt nfin=1 l=20n
Nwn21 weight_bar21 w21 vss vss nmos_slvt nfin=1 l=20n
Nap21 a_upper21 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep21 sum w21 a_upper21 vdd pmos_slvt nfin=1 l=46n
Naen21 sum weight_bar21 a_lower21 vss nmos_slvt nfin=1 l=46n
Nan21 a_lower21 ca vss vss nmos_slvt nfin=1 l=46n
Nbp21 b_upper21 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep21 sum weight_bar21 b_upper21 vdd pmos_slvt nfin=1 l=46n
Nben21 sum w21 b_lower21 vss nmos_slvt nfin=1 l=46n
Nbn21 b_lower21 cb vss vss nmos_slvt nfin=1 l=46n

* pair 22
Nwp22 weight_bar22 w22 vdd vdd pmos_slvt nfin=1 l=20n
Nwn22 weight_bar22 w22 vss vss nmos_slvt nfin=1 l=20n
Nap22 a_upper22 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep22 sum w22 a_upper22 vdd pmos_slvt nfin=1 l=46n
Naen22 sum weight_bar22 a_lower22 vss nmos_slvt nfin=1 l=46n
Nan22 a_lower22 ca vss vss nmos_slvt nfin=1 l=46n
Nbp22 b_upper22 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep22 sum weight_bar22 b_upper22 vdd pmos_slvt nfin=1 l=46n
Nben22 sum w22 b_lower22 vss nmos_slvt nfin=1 l=46n
Nbn22 b_lower22 cb vss vss nmos_slvt nfin=1 l=46n

* pair 23
Nwp23 weight_bar23 w23 vdd vdd pmos_slvt nfin=1 l=20n
Nwn23 weight_bar23 w23 vss vss nmos_slvt nfin=1 l=20n
Nap23 a_upper23 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep23 sum w23 a_upper23 vdd pmos_slvt nfin=1 l=46n
Naen23 sum weight_bar23 a_lower23 vss nmos_slvt nfin=1 l=46n
Nan23 a_lower23 ca vss vss nmos_slvt nfin=1 l=46n
Nbp23 b_upper23 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep23 sum weight_bar23 b_upper23 vdd pmos_slvt nfin=1 l=46n
Nben23 sum w23 b_lower23 vss nmos_slvt nfin=1 l=46n
Nbn23 b_lower23 cb vss vss nmos_slvt nfin=1 l=46n

* pair 24
Nwp24 weight_bar24 w24 vdd vdd pmos_slvt nfin=1 l=20n
Nwn24 weight_bar24 w24 vss vss nmos_slvt nfin=1 l=20n
Nap24 a_upper24 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep24 sum w24 a_upper24 vdd pmos_slvt nfin=1 l=46n
Naen24 sum weight_bar24 a_lower24 vss nmos_slvt nfin=1 l=46n
Nan24 a_lower24 ca vss vss nmos_slvt nfin=1 l=46n
Nbp24 b_upper24 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep24 sum weight_bar24 b_upper24 vdd pmos_slvt nfin=1 l=46n
Nben24 sum w24 b_lower24 vss nmos_slvt nfin=1 l=46n
Nbn24 b_lower24 cb vss vss nmos_slvt nfin=1 l=46n

* pair 25
Nwp25 weight_bar25 w25 vdd vdd pmos_slvt nfin=1 l=20n
Nwn25 weight_bar25 w25 vss vss nmos_slvt nfin=1 l=20n
Nap25 a_upper25 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep25 sum w25 a_upper25 vdd pmos_slvt nfin=1 l=46n
Naen25 sum weight_bar25 a_lower25 vss nmos_slvt nfin=1 l=46n
Nan25 a_lower25 ca vss vss nmos_slvt nfin=1 l=46n
Nbp25 b_upper25 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep25 sum weight_bar25 b_upper25 vdd pmos_slvt nfin=1 l=46n
Nben25 sum w25 b_lower25 vss nmos_slvt nfin=1 l=46n
Nbn25 b_lower25 cb vss vss nmos_slvt nfin=1 l=46n

* pair 26
Nwp26 weight_bar26 w26 vdd vdd pmos_slvt nfin=1 l=20n
Nwn26 weight_bar26 w26 vss vss nmos_slvt nfin=1 l=20n
Nap26 a_upper26 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep26 sum w26 a_upper26 vdd pmos_slvt nfin=1 l=46n
Naen26 sum weight_bar26 a_lower26 vss nmos_slvt nfin=1 l=46n
Nan26 a_lower26 ca vss vss nmos_slvt nfin=1 l=46n
Nbp26 b_upper26 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep26 sum weight_bar26 b_upper26 vdd pmos_slvt nfin=1 l=46n
Nben26 sum w26 b_lower26 vss nmos_slvt nfin=1 l=46n
Nbn26 b_lower26 cb vss vss nmos_slvt nfin=1 l=46n

* pair 27
Nwp27 weight_bar27 w27 vdd vdd pmos_slvt nfin=1 l=20n
Nwn27 weight_bar27 w27 vss vss nmos_slvt nfin=1 l=20n
Nap27 a_upper27 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep27 sum w27 a_upper27 vdd pmos_slvt nfin=1 l=46n
Naen27 sum weight_bar27 a_lower27 vss nmos_slvt nfin=1 l=46n
Nan27 a_lower27 ca vss vss nmos_slvt nfin=1 l=46n
Nbp27 b_upper27 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep27 sum weight_bar27 b_upper27 vdd pmos_slvt nfin=1 l=46n
Nben27 sum w27 b_lower27 vss nmos_slvt nfin=1 l=46n
Nbn27 b_lower27 cb vss vss nmos_slvt nfin=1 l=46n

* pair 28
Nwp28 weight_bar28 w28 vdd vdd pmos_slvt nfin=1 l=20n
Nwn28 weight_bar28 w28 vss vss nmos_slvt nfin=1 l=20n
Nap28 a_upper28 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep28 sum w28 a_upper28 vdd pmos_slvt nfin=1 l=46n
Naen28 sum weight_bar28 a_lower28 vss nmos_slvt nfin=1 l=46n
Nan28 a_lower28 ca vss vss nmos_slvt nfin=1 l=46n
Nbp28 b_upper28 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep28 sum weight_bar28 b_upper28 vdd pmos_slvt nfin=1 l=46n
Nben28 sum w28 b_lower28 vss nmos_slvt nfin=1 l=46n
Nbn28 b_lower28 cb vss vss nmos_slvt nfin=1 l=46n

* pair 29
Nwp29 weight_bar29 w29 vdd vdd pmos_slvt nfin=1 l=20n
Nwn29 weight_bar29 w29 vss vss nmos_slvt nfin=1 l=20n
Nap29 a_upper29 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep29 sum w29 a_upper29 vdd pmos_slvt nfin=1 l=46n
Naen29 sum weight_bar29 a_lower29 vss nmos_slvt nfin=1 l=46n
Nan29 a_lower29 ca vss vss nmos_slvt nfin=1 l=46n
Nbp29 b_upper29 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep29 sum weight_bar29 b_upper29 vdd pmos_slvt nfin=1 l=46n
Nben29 sum w29 b_lower29 vss nmos_slvt nfin=1 l=46n
Nbn29 b_lower29 cb vss vss nmos_slvt nfin=1 l=46n

* pair 30
Nwp30 weight_bar30 w30 vdd vdd pmos_slvt nfin=1 l=20n
Nwn30 weight_bar30 w30 vss vss nmos_slvt nfin=1 l=20n
Nap30 a_upper30 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep30 sum w30 a_upper30 vdd pmos_slvt nfin=1 l=46n
Naen30 sum weight_bar30 a_lower30 vss nmos_slvt nfin=1 l=46n
Nan30 a_lower30 ca vss vss nmos_slvt nfin=1 l=46n
Nbp30 b_upper30 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep30 sum weight_bar30 b_upper30 vdd pmos_slvt nfin=1 l=46n
Nben30 sum w30 b_lower30 vss nmos_slvt nfin=1 l=46n
Nbn30 b_lower30 cb vss vss nmos_slvt nfin=1 l=46n

* pair 31
Nwp31 weight_bar31 w31 vdd vdd pmos_slvt nfin=1 l=20n
Nwn31 weight_bar31 w31 vss vss nmos_slvt nfin=1 l=20n
Nap31 a_upper31 ca vdd vdd pmos_slvt nfin=1 l=46n
Naep31 sum w31 a_upper31 vdd pmos_slvt nfin=1 l=46n
Naen31 sum weight_bar31 a_lower31 vss nmos_slvt nfin=1 l=46n
Nan31 a_lower31 ca vss vss nmos_slvt nfin=1 l=46n
Nbp31 b_upper31 cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep31 sum weight_bar31 b_upper31 vdd pmos_slvt nfin=1 l=46n
Nben31 sum w31 b_lower31 vss nmos_slvt nfin=1 l=46n
Nbn31 b_lower31 cb vss vss nmos_slvt nfin=1 l=46n

* output buffer, evt rises at the end of a pass
* 3 fins: drives the toggle flop clock
Nop evt sum vdd vdd pmos_slvt nfin=3 l=20n
Non evt sum vss vss nmos_slvt nfin=3 l=20n

* wire loads
Cw_sum sum vss {cwire*kc}
Cw_weight_bar0 weight_bar0 vss {cwire*kc}
Cw_a_upper0 a_upper0 vss {cwire*kc}
Cw_a_lower0 a_lower0 vss {cwire*kc}
Cw_b_upper0 b_upper0 vss {cwire*kc}
Cw_b_lower0 b_lower0 vss {cwire*kc}
Cw_weight_bar1 weight_bar1 vss {cwire*kc}
Cw_a_upper1 a_upper1 vss {cwire*kc}
Cw_a_lower1 a_lower1 vss {cwire*kc}
Cw_b_upper1 b_upper1 vss {cwire*kc}
Cw_b_lower1 b_lower1 vss {cwire*kc}
Cw_weight_bar2 weight_bar2 vss {cwire*kc}
Cw_a_upper2 a_upper2 vss {cwire*kc}
Cw_a_lower2 a_lower2 vss {cwire*kc}
Cw_b_upper2 b_upper2 vss {cwire*kc}
Cw_b_lower2 b_lower2 vss {cwire*kc}
Cw_weight_bar3 weight_bar3 vss {cwire*kc}
Cw_a_upper3 a_upper3 vss {cwire*kc}
Cw_a_lower3 a_lower3 vss {cwire*kc}
Cw_b_upper3 b_upper3 vss {cwire*kc}
Cw_b_lower3 b_lower3 vss {cwire*kc}
Cw_weight_bar4 weight_bar4 vss {cwire*kc}
Cw_a_upper4 a_upper4 vss {cwire*kc}
Cw_a_lower4 a_lower4 vss {cwire*kc}
Cw_b_upper4 b_upper4 vss {cwire*kc}
Cw_b_lower4 b_lower4 vss {cwire*kc}
Cw_weight_bar5 weight_bar5 vss {cwire*kc}
Cw_a_upper5 a_upper5 vss {cwire*kc}
Cw_a_lower5 a_lower5 vss {cwire*kc}
Cw_b_upper5 b_upper5 vss {cwire*kc}
Cw_b_lower5 b_lower5 vss {cwire*kc}
Cw_weight_bar6 weight_bar6 vss {cwire*kc}
Cw_a_upper6 a_upper6 vss {cwire*kc}
Cw_a_lower6 a_lower6 vss {cwire*kc}
Cw_b_upper6 b_upper6 vss {cwire*kc}
Cw_b_lower6 b_lower6 vss {cwire*kc}
Cw_weight_bar7 weight_bar7 vss {cwire*kc}
Cw_a_upper7 a_upper7 vss {cwire*kc}
Cw_a_lower7 a_lower7 vss {cwire*kc}
Cw_b_upper7 b_upper7 vss {cwire*kc}
Cw_b_lower7 b_lower7 vss {cwire*kc}
Cw_weight_bar8 weight_bar8 vss {cwire*kc}
Cw_a_upper8 a_upper8 vss {cwire*kc}
Cw_a_lower8 a_lower8 vss {cwire*kc}
Cw_b_upper8 b_upper8 vss {cwire*kc}
Cw_b_lower8 b_lower8 vss {cwire*kc}
Cw_weight_bar9 weight_bar9 vss {cwire*kc}
Cw_a_upper9 a_upper9 vss {cwire*kc}
Cw_a_lower9 a_lower9 vss {cwire*kc}
Cw_b_upper9 b_upper9 vss {cwire*kc}
Cw_b_lower9 b_lower9 vss {cwire*kc}
Cw_weight_bar10 weight_bar10 vss {cwire*kc}
Cw_a_upper10 a_upper10 vss {cwire*kc}
Cw_a_lower10 a_lower10 vss {cwire*kc}
Cw_b_upper10 b_upper10 vss {cwire*kc}
Cw_b_lower10 b_lower10 vss {cwire*kc}
Cw_weight_bar11 weight_bar11 vss {cwire*kc}
Cw_a_upper11 a_upper11 vss {cwire*kc}
Cw_a_lower11 a_lower11 vss {cwire*kc}
Cw_b_upper11 b_upper11 vss {cwire*kc}
Cw_b_lower11 b_lower11 vss {cwire*kc}
Cw_weight_bar12 weight_bar12 vss {cwire*kc}
Cw_a_upper12 a_upper12 vss {cwire*kc}
Cw_a_lower12 a_lower12 vss {cwire*kc}
Cw_b_upper12 b_upper12 vss {cwire*kc}
Cw_b_lower12 b_lower12 vss {cwire*kc}
Cw_weight_bar13 weight_bar13 vss {cwire*kc}
Cw_a_upper13 a_upper13 vss {cwire*kc}
Cw_a_lower13 a_lower13 vss {cwire*kc}
Cw_b_upper13 b_upper13 vss {cwire*kc}
Cw_b_lower13 b_lower13 vss {cwire*kc}
Cw_weight_bar14 weight_bar14 vss {cwire*kc}
Cw_a_upper14 a_upper14 vss {cwire*kc}
Cw_a_lower14 a_lower14 vss {cwire*kc}
Cw_b_upper14 b_upper14 vss {cwire*kc}
Cw_b_lower14 b_lower14 vss {cwire*kc}
Cw_weight_bar15 weight_bar15 vss {cwire*kc}
Cw_a_upper15 a_upper15 vss {cwire*kc}
Cw_a_lower15 a_lower15 vss {cwire*kc}
Cw_b_upper15 b_upper15 vss {cwire*kc}
Cw_b_lower15 b_lower15 vss {cwire*kc}
Cw_weight_bar16 weight_bar16 vss {cwire*kc}
Cw_a_upper16 a_upper16 vss {cwire*kc}
Cw_a_lower16 a_lower16 vss {cwire*kc}
Cw_b_upper16 b_upper16 vss {cwire*kc}
Cw_b_lower16 b_lower16 vss {cwire*kc}
Cw_weight_bar17 weight_bar17 vss {cwire*kc}
Cw_a_upper17 a_upper17 vss {cwire*kc}
Cw_a_lower17 a_lower17 vss {cwire*kc}
Cw_b_upper17 b_upper17 vss {cwire*kc}
Cw_b_lower17 b_lower17 vss {cwire*kc}
Cw_weight_bar18 weight_bar18 vss {cwire*kc}
Cw_a_upper18 a_upper18 vss {cwire*kc}
Cw_a_lower18 a_lower18 vss {cwire*kc}
Cw_b_upper18 b_upper18 vss {cwire*kc}
Cw_b_lower18 b_lower18 vss {cwire*kc}
Cw_weight_bar19 weight_bar19 vss {cwire*kc}
Cw_a_upper19 a_upper19 vss {cwire*kc}
Cw_a_lower19 a_lower19 vss {cwire*kc}
Cw_b_upper19 b_upper19 vss {cwire*kc}
Cw_b_lower19 b_lower19 vss {cwire*kc}
Cw_weight_bar20 weight_bar20 vss {cwire*kc}
Cw_a_upper20 a_upper20 vss {cwire*kc}
Cw_a_lower20 a_lower20 vss {cwire*kc}
Cw_b_upper20 b_upper20 vss {cwire*kc}
Cw_b_lower20 b_lower20 vss {cwire*kc}
Cw_weight_bar21 weight_bar21 vss {cwire*kc}
Cw_a_upper21 a_upper21 vss {cwire*kc}
Cw_a_lower21 a_lower21 vss {cwire*kc}
Cw_b_upper21 b_upper21 vss {cwire*kc}
Cw_b_lower21 b_lower21 vss {cwire*kc}
Cw_weight_bar22 weight_bar22 vss {cwire*kc}
Cw_a_upper22 a_upper22 vss {cwire*kc}
Cw_a_lower22 a_lower22 vss {cwire*kc}
Cw_b_upper22 b_upper22 vss {cwire*kc}
Cw_b_lower22 b_lower22 vss {cwire*kc}
Cw_weight_bar23 weight_bar23 vss {cwire*kc}
Cw_a_upper23 a_upper23 vss {cwire*kc}
Cw_a_lower23 a_lower23 vss {cwire*kc}
Cw_b_upper23 b_upper23 vss {cwire*kc}
Cw_b_lower23 b_lower23 vss {cwire*kc}
Cw_weight_bar24 weight_bar24 vss {cwire*kc}
Cw_a_upper24 a_upper24 vss {cwire*kc}
Cw_a_lower24 a_lower24 vss {cwire*kc}
Cw_b_upper24 b_upper24 vss {cwire*kc}
Cw_b_lower24 b_lower24 vss {cwire*kc}
Cw_weight_bar25 weight_bar25 vss {cwire*kc}
Cw_a_upper25 a_upper25 vss {cwire*kc}
Cw_a_lower25 a_lower25 vss {cwire*kc}
Cw_b_upper25 b_upper25 vss {cwire*kc}
Cw_b_lower25 b_lower25 vss {cwire*kc}
Cw_weight_bar26 weight_bar26 vss {cwire*kc}
Cw_a_upper26 a_upper26 vss {cwire*kc}
Cw_a_lower26 a_lower26 vss {cwire*kc}
Cw_b_upper26 b_upper26 vss {cwire*kc}
Cw_b_lower26 b_lower26 vss {cwire*kc}
Cw_weight_bar27 weight_bar27 vss {cwire*kc}
Cw_a_upper27 a_upper27 vss {cwire*kc}
Cw_a_lower27 a_lower27 vss {cwire*kc}
Cw_b_upper27 b_upper27 vss {cwire*kc}
Cw_b_lower27 b_lower27 vss {cwire*kc}
Cw_weight_bar28 weight_bar28 vss {cwire*kc}
Cw_a_upper28 a_upper28 vss {cwire*kc}
Cw_a_lower28 a_lower28 vss {cwire*kc}
Cw_b_upper28 b_upper28 vss {cwire*kc}
Cw_b_lower28 b_lower28 vss {cwire*kc}
Cw_weight_bar29 weight_bar29 vss {cwire*kc}
Cw_a_upper29 a_upper29 vss {cwire*kc}
Cw_a_lower29 a_lower29 vss {cwire*kc}
Cw_b_upper29 b_upper29 vss {cwire*kc}
Cw_b_lower29 b_lower29 vss {cwire*kc}
Cw_weight_bar30 weight_bar30 vss {cwire*kc}
Cw_a_upper30 a_upper30 vss {cwire*kc}
Cw_a_lower30 a_lower30 vss {cwire*kc}
Cw_b_upper30 b_upper30 vss {cwire*kc}
Cw_b_lower30 b_lower30 vss {cwire*kc}
Cw_weight_bar31 weight_bar31 vss {cwire*kc}
Cw_a_upper31 a_upper31 vss {cwire*kc}
Cw_a_lower31 a_lower31 vss {cwire*kc}
Cw_b_upper31 b_upper31 vss {cwire*kc}
Cw_b_lower31 b_lower31 vss {cwire*kc}
.ends dcc_fine_line
