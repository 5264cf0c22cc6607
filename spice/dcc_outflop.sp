* ============================================================================
* dcc_outflop.sp              toggle flop, output multiplexer and replica
* ============================================================================

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

.subckt dcc_outflop_inv a y vdd vss nf=1 pf=1 length=20n
* fins and length set per instance
Nn y a vss vss nmos_slvt nfin={nf} l={length}
Np y a vdd vdd pmos_slvt nfin={pf} l={length}
.ends

.subckt dcc_outflop_nor2 a b y vdd vss nf=1 pf=1
* input a is the inner (fast) pin
Nna y a vss vss nmos_slvt nfin={nf} l=20n
Nnb y b vss vss nmos_slvt nfin={nf} l=20n
Npb mid b vdd vdd pmos_slvt nfin={pf} l=20n
Npa y a mid vdd pmos_slvt nfin={pf} l=20n
Cw_mid mid vss {cwire*kc}
.ends

.subckt dcc_outflop_nor3 a b c y vdd vss nf=1 pf=1
* input a is the inner (fast) pin
Nna y a vss vss nmos_slvt nfin={nf} l=20n
Nnb y b vss vss nmos_slvt nfin={nf} l=20n
Nnc y c vss vss nmos_slvt nfin={nf} l=20n
Npc mid2 c vdd vdd pmos_slvt nfin={pf} l=20n
Npb mid1 b mid2 vdd pmos_slvt nfin={pf} l=20n
Npa y a mid1 vdd pmos_slvt nfin={pf} l=20n
Cw_mid1 mid1 vss {cwire*kc}
Cw_mid2 mid2 vss {cwire*kc}
.ends

* clocked inverter, drives y while en1 = en2 = 1
.subckt dcc_outflop_cinv_and a en1 en2 enb1 enb2 y vdd vss
* 1 fin: keeper
Npa pmid a vdd vdd pmos_slvt nfin=1 l=20n
Npe2 pmid2 enb2 pmid vdd pmos_slvt nfin=1 l=20n
Npe1 y enb1 pmid2 vdd pmos_slvt nfin=1 l=20n
Nne1 y en1 nmid2 vss nmos_slvt nfin=1 l=20n
Nne2 nmid2 en2 nmid vss nmos_slvt nfin=1 l=20n
Nna nmid a vss vss nmos_slvt nfin=1 l=20n
Cw_pmid  pmid  vss {cwire*kc}
Cw_pmid2 pmid2 vss {cwire*kc}
Cw_nmid  nmid  vss {cwire*kc}
Cw_nmid2 nmid2 vss {cwire*kc}
.ends

* clocked inverter, drives y while en1 = 1 or en2 = 1
.subckt dcc_outflop_cinv_or a en1 en2 enb1 enb2 y vdd vss
* 1 fin: keeper
Npa pmid a vdd vdd pmos_slvt nfin=1 l=20n
Npe1 y enb1 pmid vdd pmos_slvt nfin=1 l=20n
Npe2 y enb2 pmid vdd pmos_slvt nfin=1 l=20n
Nne1 y en1 nmid vss nmos_slvt nfin=1 l=20n
Nne2 y en2 nmid vss nmos_slvt nfin=1 l=20n
Nna nmid a vss vss nmos_slvt nfin=1 l=20n
Cw_pmid pmid vss {cwire*kc}
Cw_nmid nmid vss {cwire*kc}
.ends

* nand, y = not (a and b), a next to y
.subckt dcc_outflop_nand2 a b y vdd vss nf=1 pf=1
Nna y a nab vss nmos_slvt nfin={nf} l=20n
Nnb nab b vss vss nmos_slvt nfin={nf} l=20n
Npa y a vdd vdd pmos_slvt nfin={pf} l=20n
Npb y b vdd vdd pmos_slvt nfin={pf} l=20n
Cw_nab nab vss {cwire*kc}
.ends

* multiplexer stage and port driver
* Each leg is gated by its own nand, so that the unselected leg's input
* moves no pull-up or pull-down of the other. An AOI22 here moved CLK_OUT's
* falling edge by 5.9 ps at tt with the flop state in bypass.
.subckt dcc_outflop_stage ck byp_en q corr_en y vdd vss
* 8 fins: two in series, light load on the flop state
Xgc q corr_en corr_leg vdd vss dcc_outflop_nand2 nf=8 pf=8
* 8n/6p fins: the bypass leg's weaker pull-up lengthens CLK_OUT's high time
* by about 1.3 ps at tt, which centres the bypass path's skew so that the
* RC average lengthens the shorter phase at both duties
Xgb ck byp_en byp_leg vdd vss dcc_outflop_nand2 nf=8 pf=6
* 14 fins: two in series, drives the taper
Xm byp_leg corr_leg mux vdd vss dcc_outflop_nand2 nf=14 pf=14
* 24 fins: taper of about 2
Xd2 mux drive_2 vdd vss dcc_outflop_inv nf=24 pf=24
* 48 fins: drives 20 fF with about 10 ps edges
Xd3 drive_2 y vdd vss dcc_outflop_inv nf=48 pf=48
Cw_byp_leg  byp_leg  vss {cwire*kc}
Cw_corr_leg corr_leg vss {cwire*kc}
Cw_mux      mux      vss {cwire*kc}
Cw_drive_2  drive_2  vss {cwire*kc}
.ends

* ----------------------------------------------------------------------------
* Output flop
* ----------------------------------------------------------------------------

.subckt dcc_outflop evt pa pb hold ck_byp byp_en corr_en clk_out q q_rep vdd vss

* tag latch, set by pb or hold, cleared by pa
* The master takes tag_b, one stage after pb, and a pass must find it in
* the master before its own evt. With doubled wire loads at ss the 1-fin
* latch took 44 ps from pb to tag, and pass 2 at code 0 was lost.
* 2 fins, 3 in series: tag_b drives the master
Xt1 pb hold tag tag_b vdd vss dcc_outflop_nor3 nf=2 pf=3
* 1 and 2 fins: feedback only
Xt2 pa tag_b tag vdd vss dcc_outflop_nor2 nf=1 pf=2

* event clock
* 3 fins: local inverse of evt for the slave's p gate
Xe evt evt_b vdd vss dcc_outflop_inv nf=3 pf=3

* slave window, closed a few stages after evt rises
* evt stays high for the width of the line's pulse, up to 120 ps at ss with
* doubled wire loads, and pass 2's tag arrives while it is high. A master
* open only while evt is low then had too little time before pass 2's evt
* at the shortest codes, and the flop lost pass 2. The master now reopens,
* and the slave closes, once late rises. late_b rises one stage after evt
* falls, so that a short evt low time still opens the slave.
* 1 fin at 46 nm: the window's length, longer than the slave's settling
Xw1 evt_b evt_late vdd vss dcc_outflop_inv nf=1 pf=1 length=46n
* 4 fins: drives the slave's n closing gate and the inverter below
Xw2 evt evt_late late_b vdd vss dcc_outflop_nand2 nf=4 pf=4
* 6 fins: drives the slave's p closing gate
Xw3 late_b late vdd vss dcc_outflop_inv nf=6 pf=6

* master, open while evt is low or late is high
* 2 fins: tag_b is steady around evt
Nmn tag_b evt_b master_d vss nmos_slvt nfin=2 l=20n
Nmp tag_b evt master_d vdd pmos_slvt nfin=2 l=20n
Nmn_late tag_b late master_d vss nmos_slvt nfin=2 l=20n
Nmp_late tag_b late_b master_d vdd pmos_slvt nfin=2 l=20n
* 6 fins: drives the slave and both multiplexer stages through it
Xmi master_d master_out vdd vss dcc_outflop_inv nf=6 pf=6
Xmk master_out evt late_b evt_b late master_d vdd vss dcc_outflop_cinv_and

* slave, open while evt is high and late is low, its node is the flop state
* The state drives both multiplexer stages directly, because a gate between
* them cost one stage of the pass. Hold sets the tag and, while the slave is
* shut, forces the state high through the keeper.
* 6 fins: pass path
Nsn slave_n evt state vss nmos_slvt nfin=6 l=20n
Nsp slave_p evt_b state vdd pmos_slvt nfin=6 l=20n
* 16 fins: closing gates, on before evt rises, larger than the pass
* devices so that they add little to the pass
Nsn_late master_out late_b slave_n vss nmos_slvt nfin=16 l=20n
Nsp_late master_out late slave_p vdd pmos_slvt nfin=16 l=20n
* 1 fin: keeper feedback, forces the state high under hold
Xsf state hold state_b vdd vss dcc_outflop_nor2 nf=1 pf=1
Xsk state_b evt_b late evt late_b state vdd vss dcc_outflop_cinv_or

* state port for the pass select, kept off the pass path
* 2 and 3 fins: the turn bits must settle before the relaunched pulse
Xq1 state q_b vdd vss dcc_outflop_inv nf=2 pf=2
Xq2 q_b q vdd vss dcc_outflop_inv nf=3 pf=3

* port stage
Xport ck_byp byp_en state corr_en clk_out vdd vss dcc_outflop_stage

* replica stage, enables tied to the corrected clock
Xrep ck_byp vss state vdd q_rep vdd vss dcc_outflop_stage
* 20 fF: the port's load
Crep q_rep vss {20f*kc}

* local wire loads
Cw_tag        tag        vss {cwire*kc}
Cw_tag_b      tag_b      vss {cwire*kc}
Cw_evt_b      evt_b      vss {cwire*kc}
Cw_evt_late   evt_late   vss {cwire*kc}
Cw_late_b     late_b     vss {cwire*kc}
Cw_late       late       vss {cwire*kc}
Cw_slave_n    slave_n    vss {cwire*kc}
Cw_slave_p    slave_p    vss {cwire*kc}
Cw_master_d   master_d   vss {cwire*kc}
Cw_master_out master_out vss {cwire*kc}
Cw_state      state      vss {cwire*kc}
Cw_state_b    state_b    vss {cwire*kc}
Cw_q_b        q_b        vss {cwire*kc}
.ends dcc_outflop
