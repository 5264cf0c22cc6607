* ============================================================================
* dcc_pulsegen.sp             edge-to-pulse sections and TDC one-shot
* ============================================================================

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

.subckt dcc_pulsegen_inv a y vdd vss nf=1 pf=1
* fins set per instance
Nn y a vss vss nmos_slvt nfin={nf} l=20n
Np y a vdd vdd pmos_slvt nfin={pf} l=20n
.ends

* The delay stages are slow on the edge that sets the pulse width and fast on
* the edge that recovers, so that a 62 ps low phase at 80 % duty restores the
* section fully before the next launch.

* slow rise, fast fall
.subckt dcc_pulsegen_slow_rise a y vdd vss
* 1 fin, two in series: slow pull-up
Np1 y a p1 vdd pmos_slvt nfin=1 l=20n
Np2 p1 a vdd vdd pmos_slvt nfin=1 l=20n
* 2 fins: fast recovery
Nn1 y a vss vss nmos_slvt nfin=2 l=20n
Cw_p1 p1 vss {cwire*kc}
.ends

* slow fall, fast rise
.subckt dcc_pulsegen_slow_fall a y vdd vss
* 1 fin, two in series: slow pull-down
Nn1 y a n1 vss nmos_slvt nfin=1 l=20n
Nn2 n1 a vss vss nmos_slvt nfin=1 l=20n
* 2 fins: fast recovery
Np1 y a vdd vdd pmos_slvt nfin=2 l=20n
Cw_n1 n1 vss {cwire*kc}
.ends

* TDC one-shot stages, three in series
* The one-shot drives a pin of the 5-fin line input gate through a 1-fin
* gate, so its pulse must stay wider than the launch sections' or it
* reaches the line as a runt.
.subckt dcc_pulsegen_slow_rise3 a y vdd vss
* 1 fin, three in series: slow pull-up
Np1 y a p1 vdd pmos_slvt nfin=1 l=20n
Np2 p1 a p2 vdd pmos_slvt nfin=1 l=20n
Np3 p2 a vdd vdd pmos_slvt nfin=1 l=20n
* 2 fins: fast recovery
Nn1 y a vss vss nmos_slvt nfin=2 l=20n
Cw_p1 p1 vss {cwire*kc}
Cw_p2 p2 vss {cwire*kc}
.ends

.subckt dcc_pulsegen_slow_fall3 a y vdd vss
* 1 fin, three in series: slow pull-down
Nn1 y a n1 vss nmos_slvt nfin=1 l=20n
Nn2 n1 a n2 vss nmos_slvt nfin=1 l=20n
Nn3 n2 a vss vss nmos_slvt nfin=1 l=20n
* 2 fins: fast recovery
Np1 y a vdd vdd pmos_slvt nfin=2 l=20n
Cw_n1 n1 vss {cwire*kc}
Cw_n2 n2 vss {cwire*kc}
.ends

.subckt dcc_pulsegen_nand2 a b y vdd vss nf=1 pf=1
* input a is the inner (fast) pin
Nna y a mid vss nmos_slvt nfin={nf} l=20n
Nnb mid b vss vss nmos_slvt nfin={nf} l=20n
Npa y a vdd vdd pmos_slvt nfin={pf} l=20n
Npb y b vdd vdd pmos_slvt nfin={pf} l=20n
Cw_mid mid vss {cwire*kc}
.ends

.subckt dcc_pulsegen_nand3 a b c y vdd vss nf=1 pf=1
* input a is the inner (fast) pin
Nna y a mid1 vss nmos_slvt nfin={nf} l=20n
Nnb mid1 b mid2 vss nmos_slvt nfin={nf} l=20n
Nnc mid2 c vss vss nmos_slvt nfin={nf} l=20n
Npa y a vdd vdd pmos_slvt nfin={pf} l=20n
Npb y b vdd vdd pmos_slvt nfin={pf} l=20n
Npc y c vdd vdd pmos_slvt nfin={pf} l=20n
Cw_mid1 mid1 vss {cwire*kc}
Cw_mid2 mid2 vss {cwire*kc}
.ends

* edge-to-pulse section, nx low for one delay after in rises
.subckt dcc_pulsegen_section in nx vdd vss
* 1 fin: light load on the launch input
Xd1 in d1 vdd vss dcc_pulsegen_inv nf=1 pf=1
Xd2 d1 d2 vdd vss dcc_pulsegen_slow_rise
Xd3 d2 d3 vdd vss dcc_pulsegen_slow_fall
* 4 fins: launch edge to pulse start
Xg in d3 nx vdd vss dcc_pulsegen_nand2 nf=4 pf=4
Cw_d1 d1 vss {cwire*kc}
Cw_d2 d2 vss {cwire*kc}
Cw_d3 d3 vss {cwire*kc}
.ends

* ----------------------------------------------------------------------------
* State latches (LVT, off the pass path)
* ----------------------------------------------------------------------------

* latch open while en = 1, y = not d, y = 0 while r = 1
.subckt dcc_pulsegen_latch d en enb r x y vdd vss
* 1 fin: transmission gate
Ntn d en x vss nmos_lvt nfin=1 l=20n
Ntp d enb x vdd pmos_lvt nfin=1 l=20n
* 1 fin: nor of state and clear
Nna y x vss vss nmos_lvt nfin=1 l=20n
Nnr y r vss vss nmos_lvt nfin=1 l=20n
Npr pmid r vdd vdd pmos_lvt nfin=1 l=20n
Npa y x pmid vdd pmos_lvt nfin=1 l=20n
* 1 fin: keeper, on while the gate is shut
Nkp1 kp y vdd vdd pmos_lvt nfin=1 l=20n
Nkp2 x en kp vdd pmos_lvt nfin=1 l=20n
Nkn2 x enb kn vss nmos_lvt nfin=1 l=20n
Nkn1 kn y vss vss nmos_lvt nfin=1 l=20n
Cw_pmid pmid vss {cwire*kc}
Cw_kp kp vss {cwire*kc}
Cw_kn kn vss {cwire*kc}
.ends

.subckt dcc_pulsegen_nor2_lvt a b y vdd vss
* 1 fin: state decode
Nna y a vss vss nmos_lvt nfin=1 l=20n
Nnb y b vss vss nmos_lvt nfin=1 l=20n
Npb mid b vdd vdd pmos_lvt nfin=1 l=20n
Npa y a mid vdd pmos_lvt nfin=1 l=20n
Cw_mid mid vss {cwire*kc}
.ends

* ----------------------------------------------------------------------------
* Pulse generator
* ----------------------------------------------------------------------------

.subckt dcc_pulsegen launch_a launch_b ck_ref tdc_arm pulse pa pb strobe vdd vss

* sections A and B, identical
Xsa launch_a nxa vdd vss dcc_pulsegen_section
Xsb launch_b nxb vdd vss dcc_pulsegen_section

* tags
* 1 fin: tag copies, light load on the section outputs
Xta nxa pa vdd vss dcc_pulsegen_inv nf=1 pf=1
Xtb nxb pb vdd vss dcc_pulsegen_inv nf=1 pf=1

* line input
* 5 fins: drives the line's first unit
Xor nxa nxb nxt pulse vdd vss dcc_pulsegen_nand3 nf=5 pf=5

* TDC clock, one small gate on ck_ref
* 1 fin: keeps the ck_ref load small
Xc1 ck_ref tdc_clock_b vdd vss dcc_pulsegen_inv nf=1 pf=1
* 2 fins: drives the latches and the delay
Xc2 tdc_clock_b tdc_clock vdd vss dcc_pulsegen_inv nf=2 pf=2
* TDC pulse delay, slower than a section
Xc3 tdc_clock tdc_d1 vdd vss dcc_pulsegen_inv nf=1 pf=1
Xc4 tdc_d1 tdc_d2 vdd vss dcc_pulsegen_slow_rise3
Xc5 tdc_d2 tdc_d3 vdd vss dcc_pulsegen_slow_fall3

* arm, clear while low
* 1 fin: static
Xar tdc_arm clear vdd vss dcc_pulsegen_inv nf=1 pf=1

* state: armed, launched, strobed, two latches per edge
Xl1 clear tdc_clock_b tdc_clock clear armed_x armed vdd vss dcc_pulsegen_latch
Xl2 armed_x tdc_clock tdc_clock_b clear first_x first vdd vss dcc_pulsegen_latch
Xl3 first_x tdc_clock_b tdc_clock clear fired_x fired vdd vss dcc_pulsegen_latch
Xl4 fired_x tdc_clock tdc_clock_b clear second_x second vdd vss dcc_pulsegen_latch
Xl5 second_x tdc_clock_b tdc_clock clear done_x done vdd vss dcc_pulsegen_latch

* enables, each steady while tdc_clock is high
Xe1 armed_x fired launch_enable vdd vss dcc_pulsegen_nor2_lvt
Xe2 fired_x done strobe_enable vdd vss dcc_pulsegen_nor2_lvt

* one-shot launch
* 3 fins: into a pin of the 5-fin line input gate
Xg1 tdc_clock tdc_d3 launch_enable nxt vdd vss dcc_pulsegen_nand3 nf=3 pf=3

* strobe, one pulse width wide
* 1 fin: strobe gate
Xg2 tdc_clock tdc_d3 strobe_enable strobe_b vdd vss dcc_pulsegen_nand3 nf=1 pf=1
* 2 fins: drives the line's sampling flops
Xg3 strobe_b strobe vdd vss dcc_pulsegen_inv nf=2 pf=2

* local wire loads
Cw_nxa            nxa            vss {cwire*kc}
Cw_nxb            nxb            vss {cwire*kc}
Cw_nxt            nxt            vss {cwire*kc}
Cw_tdc_clock_b    tdc_clock_b    vss {cwire*kc}
Cw_tdc_clock      tdc_clock      vss {cwire*kc}
Cw_tdc_d1         tdc_d1         vss {cwire*kc}
Cw_tdc_d2         tdc_d2         vss {cwire*kc}
Cw_tdc_d3         tdc_d3         vss {cwire*kc}
Cw_clear          clear          vss {cwire*kc}
Cw_armed_x        armed_x        vss {cwire*kc}
Cw_armed          armed          vss {cwire*kc}
Cw_first_x        first_x        vss {cwire*kc}
Cw_first          first          vss {cwire*kc}
Cw_fired_x        fired_x        vss {cwire*kc}
Cw_fired          fired          vss {cwire*kc}
Cw_second_x       second_x       vss {cwire*kc}
Cw_second         second         vss {cwire*kc}
Cw_done_x         done_x         vss {cwire*kc}
Cw_done           done           vss {cwire*kc}
Cw_launch_enable  launch_enable  vss {cwire*kc}
Cw_strobe_enable  strobe_enable  vss {cwire*kc}
Cw_strobe_b       strobe_b       vss {cwire*kc}
.ends dcc_pulsegen
