* ============================================================================
* dcc_outflop.sp              toggle flop, output multiplexer and replica
* ============================================================================

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

.subckt dcc_outflop_inv a y vdd vss nf=1 pf=1
* fins set per instance
Nn y a vss vss nmos_slvt nfin={nf} l=20n
Np y a vdd vdd pmos_slvt nfin={pf} l=20n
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

* clocked inverter, drives y while en = 1
.subckt dcc_outflop_cinv a en enb y vdd vss
* 1 fin: keeper
Npa pmid a vdd vdd pmos_slvt nfin=1 l=20n
Npe y enb pmid vdd pmos_slvt nfin=1 l=20n
Nne y en nmid vss nmos_slvt nfin=1 l=20n
Nna nmid a vss vss nmos_slvt nfin=1 l=20n
Cw_pmid pmid vss {cwire*kc}
Cw_nmid nmid vss {cwire*kc}
.ends

* and-or-invert, y = not (a and b or c and d), a and c next to y
.subckt dcc_outflop_aoi22 a b c d y vdd vss nf=1 pf=1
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

* multiplexer stage and port driver
.subckt dcc_outflop_stage ck byp_en q corr_en y vdd vss
* 10 fins: two in series, drives the taper
Xm ck byp_en q corr_en mux_b vdd vss dcc_outflop_aoi22 nf=10 pf=10
* 14 and 24 fins: taper of about 2 a stage
Xd1 mux_b drive_1 vdd vss dcc_outflop_inv nf=14 pf=14
Xd2 drive_1 drive_2 vdd vss dcc_outflop_inv nf=24 pf=24
* 48 fins: drives 20 fF with about 10 ps edges
Xd3 drive_2 y vdd vss dcc_outflop_inv nf=48 pf=48
Cw_mux_b mux_b vss {cwire*kc}
Cw_drive_1 drive_1 vss {cwire*kc}
Cw_drive_2 drive_2 vss {cwire*kc}
.ends

* ----------------------------------------------------------------------------
* Output flop
* ----------------------------------------------------------------------------

.subckt dcc_outflop evt pa pb hold ck_byp byp_en corr_en clk_out q q_rep vdd vss

* tag latch, set by pb or hold, cleared by pa
* 1 fin: tag pulses are 30 ps wide
Xt1 pb hold tag tag_b vdd vss dcc_outflop_nor3 nf=1 pf=1
Xt2 pa tag_b tag vdd vss dcc_outflop_nor2 nf=1 pf=1

* event clock
* 3 fins: local inverse of evt for the slave's p gate
Xe evt evt_b vdd vss dcc_outflop_inv nf=3 pf=3

* master, open while evt low
* 1 fin: tag is steady around evt
Nmn tag evt_b master_d vss nmos_slvt nfin=1 l=20n
Nmp tag evt master_d vdd pmos_slvt nfin=1 l=20n
* 2 fins: drives the slave driver
Xmi master_d master_q vdd vss dcc_outflop_inv nf=2 pf=2
Xmk master_q evt evt_b master_d vdd vss dcc_outflop_cinv
* 6 fins: drives the slave and both multiplexer stages through it
Xmo master_q master_out vdd vss dcc_outflop_inv nf=6 pf=6

* slave, open while evt high, its node is the flop state
* The state drives both multiplexer stages directly, because a gate between
* them cost one stage of the pass. Hold sets the tag and, while evt is low,
* forces the state high through the keeper.
* 6 fins: pass path
Nsn master_out evt state vss nmos_slvt nfin=6 l=20n
Nsp master_out evt_b state vdd pmos_slvt nfin=6 l=20n
* 1 fin: keeper feedback, forces the state high under hold
Xsf state hold state_b vdd vss dcc_outflop_nor2 nf=1 pf=1
Xsk state_b evt_b evt state vdd vss dcc_outflop_cinv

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
Cw_master_d   master_d   vss {cwire*kc}
Cw_master_q   master_q   vss {cwire*kc}
Cw_master_out master_out vss {cwire*kc}
Cw_state      state      vss {cwire*kc}
Cw_state_b    state_b    vss {cwire*kc}
Cw_q_b        q_b        vss {cwire*kc}
.ends dcc_outflop
