* ============================================================================
* dcc_inbuf.sp                receivers, launch gate and bypass handshake
* ============================================================================

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

.subckt dcc_inbuf_inv a y vdd vss nf=1 pf=1
* fins set per instance
Nn y a vss vss nmos_slvt nfin={nf} l=20n
Np y a vdd vdd pmos_slvt nfin={pf} l=20n
.ends

.subckt dcc_inbuf_nor2 a b y vdd vss nf=1 pf=1
* input a is the inner (fast) pin
Nna y a vss vss nmos_slvt nfin={nf} l=20n
Nnb y b vss vss nmos_slvt nfin={nf} l=20n
Npb mid b vdd vdd pmos_slvt nfin={pf} l=20n
Npa y a mid vdd pmos_slvt nfin={pf} l=20n
Cw_mid mid vss {cwire*kc}
.ends

* and-or-invert, y = not (a and b or c and d), a and c next to y
.subckt dcc_inbuf_aoi22 a b c d y vdd vss nf=1 pf=1
Nna y a nab vss nmos_slvt nfin={nf} l=20n
Nnb nab b vss vss nmos_slvt nfin={nf} l=20n
Nnc y c ncd vss nmos_slvt nfin={nf} l=20n
Nnd ncd d vss vss nmos_slvt nfin={nf} l=20n
Npa y a pmid vdd pmos_slvt nfin={pf} l=20n
Npb y b pmid vdd pmos_slvt nfin={pf} l=20n
Npc pmid c vdd vdd pmos_slvt nfin={pf} l=20n
Npd pmid d vdd vdd pmos_slvt nfin={pf} l=20n
Cw_nab nab vss {cwire*kc}
Cw_ncd ncd vss {cwire*kc}
Cw_pmid pmid vss {cwire*kc}
.ends

* clocked inverter, drives y while en = 1
.subckt dcc_inbuf_cinv a en enb y vdd vss
* 1 fin: keeper
Npa pmid a vdd vdd pmos_slvt nfin=1 l=20n
Npe y enb pmid vdd pmos_slvt nfin=1 l=20n
Nne y en nmid vss nmos_slvt nfin=1 l=20n
Nna nmid a vss vss nmos_slvt nfin=1 l=20n
Cw_pmid pmid vss {cwire*kc}
Cw_nmid nmid vss {cwire*kc}
.ends

* inverter with extra legs switched in by an analog average
* A low average strengthens the pull-up and a high one the pull-down.
.subckt dcc_inbuf_skew a average y vdd vss nf=1 pf=1 hf=1
* fins set per instance
Nn y a vss vss nmos_slvt nfin={nf} l=20n
Np y a vdd vdd pmos_slvt nfin={pf} l=20n
Nsn y a sn vss nmos_slvt nfin={hf} l=20n
Nan sn average vss vss nmos_slvt nfin={hf} l=20n
Nsp y a sp vdd pmos_slvt nfin={hf} l=20n
Nap sp average vdd vdd pmos_slvt nfin={hf} l=20n
Cw_sn sn vss {cwire*kc}
Cw_sp sp vss {cwire*kc}
.ends

* ----------------------------------------------------------------------------
* Control cells (LVT, off the pass path)
* ----------------------------------------------------------------------------

.subckt dcc_inbuf_inv_lvt a y vdd vss
* 1 fin: control logic
Nn y a vss vss nmos_lvt nfin=1 l=20n
Np y a vdd vdd pmos_lvt nfin=1 l=20n
.ends

.subckt dcc_inbuf_nor2_lvt a b y vdd vss
* 1 fin: control logic
Nna y a vss vss nmos_lvt nfin=1 l=20n
Nnb y b vss vss nmos_lvt nfin=1 l=20n
Npb mid b vdd vdd pmos_lvt nfin=1 l=20n
Npa y a mid vdd pmos_lvt nfin=1 l=20n
Cw_mid mid vss {cwire*kc}
.ends

.subckt dcc_inbuf_nand2_lvt a b y vdd vss
* 1 fin: control logic
Nna y a mid vss nmos_lvt nfin=1 l=20n
Nnb mid b vss vss nmos_lvt nfin=1 l=20n
Npa y a vdd vdd pmos_lvt nfin=1 l=20n
Npb y b vdd vdd pmos_lvt nfin=1 l=20n
Cw_mid mid vss {cwire*kc}
.ends

.subckt dcc_inbuf_nor3_lvt a b c y vdd vss
* 1 fin: control logic
Nna y a vss vss nmos_lvt nfin=1 l=20n
Nnb y b vss vss nmos_lvt nfin=1 l=20n
Nnc y c vss vss nmos_lvt nfin=1 l=20n
Npc mid2 c vdd vdd pmos_lvt nfin=1 l=20n
Npb mid1 b mid2 vdd pmos_lvt nfin=1 l=20n
Npa y a mid1 vdd pmos_lvt nfin=1 l=20n
Cw_mid1 mid1 vss {cwire*kc}
Cw_mid2 mid2 vss {cwire*kc}
.ends

.subckt dcc_inbuf_cinv_lvt a en enb y vdd vss
* 1 fin: keeper
Npa pmid a vdd vdd pmos_lvt nfin=1 l=20n
Npe y enb pmid vdd pmos_lvt nfin=1 l=20n
Nne y en nmid vss nmos_lvt nfin=1 l=20n
Nna nmid a vss vss nmos_lvt nfin=1 l=20n
Cw_pmid pmid vss {cwire*kc}
Cw_nmid nmid vss {cwire*kc}
.ends

* flip-flop on ck rising, q = 0 while r = 1 (rb = not r)
.subckt dcc_inbuf_dffr d ck ckb r rb q vdd vss
* master, open while ck low
* 1 fin: transmission gate
Nmn d ckb m1 vss nmos_lvt nfin=1 l=20n
Nmp d ck m1 vdd pmos_lvt nfin=1 l=20n
Xmg m1 rb m2 vdd vss dcc_inbuf_nand2_lvt
Xmk m2 ck ckb m1 vdd vss dcc_inbuf_cinv_lvt

* slave, open while ck high
* 1 fin: transmission gate
Nsn m2 ck s1 vss nmos_lvt nfin=1 l=20n
Nsp m2 ckb s1 vdd pmos_lvt nfin=1 l=20n
Xsg s1 r q vdd vss dcc_inbuf_nor2_lvt
Xsk q ckb ck s1 vdd vss dcc_inbuf_cinv_lvt

Cw_m1 m1 vss {cwire*kc}
Cw_m2 m2 vss {cwire*kc}
Cw_s1 s1 vss {cwire*kc}
.ends

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------

.subckt dcc_inbuf clk_in q_rep far tdc_mode launch_en byp_req rst
+ ck_ref qrx launch_a launch_b hold ck_byp byp_en corr_en byp_ack vdd vss

* receivers, matched first stages
* q_rep comes from the 48-fin replica driver with a sharper edge than the
* kit buffer gives CLK_IN, and with equal receivers the detector tied with
* q_rep 3.7 ps late at tt and 4.8 ps at ss. The q_rep receiver's second
* stage is therefore weaker, which leaves 0.7, 0.2 and 1.1 ps at tt, ss and
* ff (detector offset in the block tables).
* 3 fins: first stage of the launch path
Xrc1 clk_in ckb vdd vss dcc_inbuf_inv nf=3 pf=3
* 3 fins: drives the core's ck_ref loads
Xrc2 ckb ck_ref vdd vss dcc_inbuf_inv nf=3 pf=3
* 3 fins: as the clk_in receiver
Xrq1 q_rep qb vdd vss dcc_inbuf_inv nf=3 pf=3
* 1 fin: slowed by the edge-rate difference above
Xrq2 qb qrx vdd vss dcc_inbuf_inv nf=1 pf=1

* receiver load balance
* The dummies below copy onto each receiver the gates that the other one
* drives alone, so that ck_ref and qrx stay matched.
* 2 fins: copy of the bypass chain input
Xdq1 q_rep dummy_q vdd vss dcc_inbuf_inv nf=2 pf=2
* 1 fin: copy of the gate latch clock pins, one n and one p gate each
Xdq2 q_rep dummy_l1 vdd vss dcc_inbuf_inv nf=1 pf=1
Xdq3 qb dummy_l2 vdd vss dcc_inbuf_inv nf=1 pf=1
* 4 fins: copy of the launch gate pin on ckb
Xdq4 qb dummy_n vdd vss dcc_inbuf_inv nf=4 pf=4
* 3 fins: copy of the relaunch gate pin on q_rep
Xdc1 clk_in dummy_c vdd vss dcc_inbuf_inv nf=3 pf=3
* 1 fin: copy of the corrected clock tap on qrx
Xdr1 ck_ref dummy_r vdd vss dcc_inbuf_inv nf=1 pf=1

* launch gate latch, open while clk_in low
* 1 fin: transmission gate
Nln launch_en ckb gate_d vss nmos_slvt nfin=1 l=20n
Nlp launch_en clk_in gate_d vdd pmos_slvt nfin=1 l=20n
* 1 fin: latch state
Xli gate_d enable_b vdd vss dcc_inbuf_inv nf=1 pf=1
Xlk enable_b clk_in ckb gate_d vdd vss dcc_inbuf_cinv
* 2 fins: drives the toggle flop's hold pins
Xlh gate_d hold vdd vss dcc_inbuf_inv nf=2 pf=2

* launch: clk_in rising to launch_a rising, two stages
* 4 fins: series pull-up into the pulse section, matched to the relaunch gate
Xla ckb enable_b launch_a vdd vss dcc_inbuf_nor2 nf=4 pf=4

* relaunch: q_rep falling to launch_b rising, one stage
* The relaunch gate takes q_rep itself. Through the q_rep receiver it had
* three stages against the launch path's two and could only be matched by
* slowing the launch.
* 1 fin: static selects
Xsi tdc_mode tdc_b vdd vss dcc_inbuf_inv nf=1 pf=1
Xsf far far_b vdd vss dcc_inbuf_inv nf=1 pf=1
* 3 fins: two in series, sized to match the launch path
Xsb q_rep tdc_b far_b tdc_mode launch_b vdd vss dcc_inbuf_aoi22 nf=3 pf=3

* bypass clock, skewed by the input's own duty
* Hazard: at 20 % and 80 % duty the input's shorter phase is itself the
* least allowed output phase, so a path that shifts the high time one way
* fails at one of the two duties. Xbc2 therefore takes an RC average of
* CLK_IN. At 20 % the average is low and its pull-up legs lengthen the high
* time, at 80 % it is high and its pull-down legs lengthen the low time.
* The average settles within 2.6 ns (4 time constants at ss) of the input
* starting or changing duty, and the shorter phase can be short until then.
* 2 fins: first stage
Xbc1 clk_in byp_1 vdd vss dcc_inbuf_inv nf=2 pf=2
* 1 fin: average tap, keeps the RC load off the clock path
Xbt byp_1 average_tap vdd vss dcc_inbuf_inv nf=1 pf=1
* 50 kohm and 10 fF: 0.5 ns, 70 mV of ripple at 3.2 GHz and 20 % duty
Raverage average_tap average {50k*kr}
Caverage average vss {10f*kc}
* 3n/2p fins and 3-fin legs: the skew, about 1.5 ps each way at tt
Xbc2 byp_1 average byp_2 vdd vss dcc_inbuf_skew nf=3 pf=2 hf=3
* 4 fins and 1 fF: a loaded stage of each polarity, so that the path's own
* skew holds within 0.3 ps from ss to ff
Xbc3 byp_2 byp_3 vdd vss dcc_inbuf_inv nf=4 pf=4
Cbc3 byp_3 vss {1f*kc}
* 4 fins: drives the multiplexer and handshake
Xbc4 byp_3 ck_byp vdd vss dcc_inbuf_inv nf=4 pf=4

* handshake clocks
* 1 fin: local clock, light load on ck_byp and qrx
Xhb ck_byp byp_clock_b vdd vss dcc_inbuf_inv nf=1 pf=1
Xhq1 qrx corr_clock_b vdd vss dcc_inbuf_inv nf=1 pf=1
Xhq2 corr_clock_b corr_clock vdd vss dcc_inbuf_inv nf=1 pf=1

* bypass request
Xhs byp_req rst select_b vdd vss dcc_inbuf_nor2_lvt
Xhr rst rst_b vdd vss dcc_inbuf_inv_lvt

* bypass side, state inverted so that rst sets byp_en
Xhx select_b corr_en byp_next vdd vss dcc_inbuf_nor2_lvt
Xhy byp_next byp_next_b vdd vss dcc_inbuf_inv_lvt
Xhf1 byp_next_b ck_byp byp_clock_b rst rst_b byp_s1 vdd vss dcc_inbuf_dffr
Xhf2 byp_s1 byp_clock_b ck_byp rst rst_b byp_s2 vdd vss dcc_inbuf_dffr
* 2 fins: drives the output multiplexer
Xho1 byp_s2 byp_en vdd vss dcc_inbuf_inv nf=2 pf=2
Xho2 byp_s2 byp_ack vdd vss dcc_inbuf_inv_lvt

* corrected side, qrx stands in for the corrected clock
Xhz byp_req rst byp_en corr_next vdd vss dcc_inbuf_nor3_lvt
Xhf3 corr_next corr_clock corr_clock_b rst rst_b corr_s1 vdd vss dcc_inbuf_dffr
Xhf4 corr_s1 corr_clock_b corr_clock rst rst_b corr_en vdd vss dcc_inbuf_dffr

* local wire loads
Cw_ckb          ckb          vss {cwire*kc}
Cw_qb           qb           vss {cwire*kc}
Cw_dummy_q      dummy_q      vss {cwire*kc}
Cw_dummy_r      dummy_r      vss {cwire*kc}
Cw_dummy_c      dummy_c      vss {cwire*kc}
Cw_dummy_n      dummy_n      vss {cwire*kc}
Cw_dummy_l1     dummy_l1     vss {cwire*kc}
Cw_dummy_l2     dummy_l2     vss {cwire*kc}
Cw_gate_d       gate_d       vss {cwire*kc}
Cw_enable_b     enable_b     vss {cwire*kc}
Cw_tdc_b        tdc_b        vss {cwire*kc}
Cw_far_b        far_b        vss {cwire*kc}
Cw_byp_1        byp_1        vss {cwire*kc}
Cw_byp_2        byp_2        vss {cwire*kc}
Cw_byp_3        byp_3        vss {cwire*kc}
Cw_average_tap  average_tap  vss {cwire*kc}
Cw_average      average      vss {cwire*kc}
Cw_byp_clock_b  byp_clock_b  vss {cwire*kc}
Cw_corr_clock_b corr_clock_b vss {cwire*kc}
Cw_corr_clock   corr_clock   vss {cwire*kc}
Cw_select_b     select_b     vss {cwire*kc}
Cw_rst_b        rst_b        vss {cwire*kc}
Cw_byp_next     byp_next     vss {cwire*kc}
Cw_byp_next_b   byp_next_b   vss {cwire*kc}
Cw_byp_s1       byp_s1       vss {cwire*kc}
Cw_byp_s2       byp_s2       vss {cwire*kc}
Cw_corr_next    corr_next    vss {cwire*kc}
Cw_corr_s1      corr_s1      vss {cwire*kc}
.ends dcc_inbuf
