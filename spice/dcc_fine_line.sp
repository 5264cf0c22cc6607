* ============================================================================
* dcc_fine_line.sp            32-pair interpolator between ca and cb
* ============================================================================

* ----------------------------------------------------------------------------
* Driver pair
* ----------------------------------------------------------------------------
* Each pair drives sum from cb when its weight is 1, else from ca. Both legs
* are clocked inverters, so the disabled leg's pull-up stays on the pass and
* contends with the enabled leg until its own edge arrives.

.subckt dcc_fine_line_pair ca cb weight sum vdd vss
* 1 fin: the weight settles long before a pass
Nwp weight_bar weight vdd vdd pmos_slvt nfin=1 l=20n
Nwn weight_bar weight vss vss nmos_slvt nfin=1 l=20n

* leg A, on while weight = 0
* 1 fin at 46n: sum slower than the unit spacing, so the 32 steps stay even
Nap a_upper ca vdd vdd pmos_slvt nfin=1 l=46n
Naep sum weight a_upper vdd pmos_slvt nfin=1 l=46n
Naen sum weight_bar a_lower vss nmos_slvt nfin=1 l=46n
Nan a_lower ca vss vss nmos_slvt nfin=1 l=46n

* leg B, on while weight = 1
* 1 fin: as leg A
Nbp b_upper cb vdd vdd pmos_slvt nfin=1 l=46n
Nbep sum weight_bar b_upper vdd pmos_slvt nfin=1 l=46n
Nben sum weight b_lower vss nmos_slvt nfin=1 l=46n
Nbn b_lower cb vss vss nmos_slvt nfin=1 l=46n

* holds of the disabled leg, 1 fin: its stack nodes sit at the rails
* A disabled leg's stack nodes floated at whatever the last ca or cb pulse
* left, and shared that charge with sum when a pass switch enabled the leg.
* Pass 2 then moved with pass 1's code by up to 0.85 ps at ss with the
* coarse line's wire loads doubled, which took the unit-boundary step
* below zero.
Nhold_a_lower a_lower weight     vss vss nmos_slvt nfin=1 l=20n
Nhold_a_upper a_upper weight_bar vdd vdd pmos_slvt nfin=1 l=20n
Nhold_b_lower b_lower weight_bar vss vss nmos_slvt nfin=1 l=20n
Nhold_b_upper b_upper weight     vdd vdd pmos_slvt nfin=1 l=20n

Cw_weight_bar weight_bar vss {cwire*kc}
Cw_a_upper    a_upper    vss {cwire*kc}
Cw_a_lower    a_lower    vss {cwire*kc}
Cw_b_upper    b_upper    vss {cwire*kc}
Cw_b_lower    b_lower    vss {cwire*kc}
.ends dcc_fine_line_pair

* ----------------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------------
.subckt dcc_fine_line ca cb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+ w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 evt vdd vss

* driver pairs
Xpair0  ca cb w0  sum vdd vss dcc_fine_line_pair
Xpair1  ca cb w1  sum vdd vss dcc_fine_line_pair
Xpair2  ca cb w2  sum vdd vss dcc_fine_line_pair
Xpair3  ca cb w3  sum vdd vss dcc_fine_line_pair
Xpair4  ca cb w4  sum vdd vss dcc_fine_line_pair
Xpair5  ca cb w5  sum vdd vss dcc_fine_line_pair
Xpair6  ca cb w6  sum vdd vss dcc_fine_line_pair
Xpair7  ca cb w7  sum vdd vss dcc_fine_line_pair
Xpair8  ca cb w8  sum vdd vss dcc_fine_line_pair
Xpair9  ca cb w9  sum vdd vss dcc_fine_line_pair
Xpair10 ca cb w10 sum vdd vss dcc_fine_line_pair
Xpair11 ca cb w11 sum vdd vss dcc_fine_line_pair
Xpair12 ca cb w12 sum vdd vss dcc_fine_line_pair
Xpair13 ca cb w13 sum vdd vss dcc_fine_line_pair
Xpair14 ca cb w14 sum vdd vss dcc_fine_line_pair
Xpair15 ca cb w15 sum vdd vss dcc_fine_line_pair
Xpair16 ca cb w16 sum vdd vss dcc_fine_line_pair
Xpair17 ca cb w17 sum vdd vss dcc_fine_line_pair
Xpair18 ca cb w18 sum vdd vss dcc_fine_line_pair
Xpair19 ca cb w19 sum vdd vss dcc_fine_line_pair
Xpair20 ca cb w20 sum vdd vss dcc_fine_line_pair
Xpair21 ca cb w21 sum vdd vss dcc_fine_line_pair
Xpair22 ca cb w22 sum vdd vss dcc_fine_line_pair
Xpair23 ca cb w23 sum vdd vss dcc_fine_line_pair
Xpair24 ca cb w24 sum vdd vss dcc_fine_line_pair
Xpair25 ca cb w25 sum vdd vss dcc_fine_line_pair
Xpair26 ca cb w26 sum vdd vss dcc_fine_line_pair
Xpair27 ca cb w27 sum vdd vss dcc_fine_line_pair
Xpair28 ca cb w28 sum vdd vss dcc_fine_line_pair
Xpair29 ca cb w29 sum vdd vss dcc_fine_line_pair
Xpair30 ca cb w30 sum vdd vss dcc_fine_line_pair
Xpair31 ca cb w31 sum vdd vss dcc_fine_line_pair

* output inverter, evt rises at the end of a pass
* 5 fins: drives the toggle flop's clock pins
Nop evt sum vdd vdd pmos_slvt nfin=5 l=20n
Non evt sum vss vss nmos_slvt nfin=5 l=20n

Cw_sum sum vss {cwire*kc}
.ends dcc_fine_line
