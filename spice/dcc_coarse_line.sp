* ============================================================================
* dcc_coarse_line.sp          lattice delay line with pass TDC
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
* Input a is the upper device of the stack. In the merge chains it takes the
* late chain input, which then finds the internal node discharged.

.subckt dcc_coarse_line_nand2 a b y vdd vss pfins=2 nfins=3 length=20n
* fins and length set per instance
Npa y a vdd vdd pmos_slvt nfin={pfins} l={length}
Npb y b vdd vdd pmos_slvt nfin={pfins} l={length}
Nna y a stack vss nmos_slvt nfin={nfins} l={length}
Nnb stack b vss vss nmos_slvt nfin={nfins} l={length}
Cw_stack stack vss {cwire*kc}
.ends dcc_coarse_line_nand2

.subckt dcc_coarse_line_nor2 a b y vdd vss
* 4 fins: series pull-up sets the trailing edge of the stretched pulse
Npb upper b vdd vdd pmos_slvt nfin=4 l=20n
Npa y a upper vdd pmos_slvt nfin=4 l=20n
* 4 fins: leading edge into the first forward load
Nna y a vss vss nmos_slvt nfin=4 l=20n
Nnb y b vss vss nmos_slvt nfin=4 l=20n
Cw_upper upper vss {cwire*kc}
.ends dcc_coarse_line_nor2

.subckt dcc_coarse_line_inv a y vdd vss pfins=3 nfins=2 length=20n
* fins and length set per instance
Np y a vdd vdd pmos_slvt nfin={pfins} l={length}
Nn y a vss vss nmos_slvt nfin={nfins} l={length}
.ends dcc_coarse_line_inv

* C2MOS sampler with a clocked keeper. The logic reads the result
* nanoseconds later at up to 125 C, so the store node never floats.

.subckt dcc_coarse_line_sampler d strobe_buf strobe_bar tq vdd vss
* 1 fin: light load on the forward node
Npd upper d vdd vdd pmos_slvt nfin=1 l=20n
Npc store strobe_bar upper vdd pmos_slvt nfin=1 l=20n
Nnc store strobe_buf lower vss nmos_slvt nfin=1 l=20n
Nnd lower d vss vss nmos_slvt nfin=1 l=20n
* 1 fin: output and keeper
Npo tq store vdd vdd pmos_slvt nfin=1 l=20n
Nno tq store vss vss nmos_slvt nfin=1 l=20n
Npk keep_upper tq vdd vdd pmos_slvt nfin=1 l=20n
Npke store strobe_buf keep_upper vdd pmos_slvt nfin=1 l=20n
Nnke store strobe_bar keep_lower vss nmos_slvt nfin=1 l=20n
Nnk keep_lower tq vss vss nmos_slvt nfin=1 l=20n
Cw_upper upper vss {cwire*kc}
Cw_lower lower vss {cwire*kc}
Cw_store store vss {cwire*kc}
Cw_keep_upper keep_upper vss {cwire*kc}
Cw_keep_lower keep_lower vss {cwire*kc}
.ends dcc_coarse_line_sampler

* ----------------------------------------------------------------------------
* Coarse line
* ----------------------------------------------------------------------------
.subckt dcc_coarse_line pulse ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 tb0 tb1
+ tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 strobe ca cb far mid tq0 tq1 tq2 tq3 tq4 tq5
+ tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 tq16 tq17 tq18 tq19 tq20 tq21 tq22 tq23
+ tq24 tq25 vdd vss

* forward chain
* The input NOR stretches the pulse by two slow inverter delays to about
* 50 ps, since a 35 ps pulse shrinks away over the 50 stages of the longest
* pass. The leading edge crosses only the NOR.
* 1 fin at 46 nm: stretch delay of about 15 ps
Xstretch1 pulse stretch1 vdd vss dcc_coarse_line_inv pfins=1 nfins=1 length=46n
Xstretch2 stretch1 stretch2 vdd vss dcc_coarse_line_inv pfins=1 nfins=1 length=46n
Xfwd0 pulse stretch2 fwd0 vdd vss dcc_coarse_line_nor2
* 3p/2n fins at 46 nm: half a unit each, the width of the pulse kept
* within 0.2 ps a stage
Xfwd1 fwd0 fwd1 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd2 fwd1 fwd2 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd3 fwd2 fwd3 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd4 fwd3 fwd4 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd5 fwd4 fwd5 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd6 fwd5 fwd6 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd7 fwd6 fwd7 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd8 fwd7 fwd8 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd9 fwd8 fwd9 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd10 fwd9 fwd10 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd11 fwd10 fwd11 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd12 fwd11 fwd12 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd13 fwd12 fwd13 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd14 fwd13 fwd14 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd15 fwd14 fwd15 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd16 fwd15 fwd16 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd17 fwd16 fwd17 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd18 fwd17 fwd18 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd19 fwd18 fwd19 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd20 fwd19 fwd20 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd21 fwd20 fwd21 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd22 fwd21 fwd22 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n
Xfwd23 fwd22 fwd23 vdd vss dcc_coarse_line_inv pfins=3 nfins=2 length=46n

* turn gates
* Forward nodes idle high at even units, so chain A taps them through an
* inverter and every enter node idles high, turned or not. A NAND on the
* bare forward node would idle low once turned and put an edge on ca at
* each turn change. The cb output inverter balances the tap inverter.
* The forward node drives input b of the enter gate, whose load then
* hardly changes with the turn bit. On input a the Miller load of a
* turned unit slowed every later unit by 0.6 ps and broke monotonicity.
* tap 2p/2n fins: balances the cb inverter, minimum length on the code-0 path
* enter 2p/3n fins: small load on the forward node, fast falling edge,
* and a pull-up that keeps the pulse from widening towards ca
Xtap0 fwd0 tap0 vdd vss dcc_coarse_line_inv pfins=2 nfins=2
Xenter0 ta0 tap0 enter0 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xenter1 tb0 fwd1 enter1 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xtap2 fwd2 tap2 vdd vss dcc_coarse_line_inv pfins=2 nfins=2
Xenter2 ta1 tap2 enter2 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xenter3 tb1 fwd3 enter3 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xtap4 fwd4 tap4 vdd vss dcc_coarse_line_inv pfins=2 nfins=2
Xenter4 ta2 tap4 enter4 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xenter5 tb2 fwd5 enter5 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xtap6 fwd6 tap6 vdd vss dcc_coarse_line_inv pfins=2 nfins=2
Xenter6 ta3 tap6 enter6 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xenter7 tb3 fwd7 enter7 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xtap8 fwd8 tap8 vdd vss dcc_coarse_line_inv pfins=2 nfins=2
Xenter8 ta4 tap8 enter8 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xenter9 tb4 fwd9 enter9 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xtap10 fwd10 tap10 vdd vss dcc_coarse_line_inv pfins=2 nfins=2
Xenter10 ta5 tap10 enter10 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xenter11 tb5 fwd11 enter11 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xtap12 fwd12 tap12 vdd vss dcc_coarse_line_inv pfins=2 nfins=2
Xenter12 ta6 tap12 enter12 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xenter13 tb6 fwd13 enter13 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xtap14 fwd14 tap14 vdd vss dcc_coarse_line_inv pfins=2 nfins=2
Xenter14 ta7 tap14 enter14 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xenter15 tb7 fwd15 enter15 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xtap16 fwd16 tap16 vdd vss dcc_coarse_line_inv pfins=2 nfins=2
Xenter16 ta8 tap16 enter16 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xenter17 tb8 fwd17 enter17 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xtap18 fwd18 tap18 vdd vss dcc_coarse_line_inv pfins=2 nfins=2
Xenter18 ta9 tap18 enter18 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xenter19 tb9 fwd19 enter19 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xtap20 fwd20 tap20 vdd vss dcc_coarse_line_inv pfins=2 nfins=2
Xenter20 ta10 tap20 enter20 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xenter21 tb10 fwd21 enter21 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xtap22 fwd22 tap22 vdd vss dcc_coarse_line_inv pfins=2 nfins=2
Xenter22 ta11 tap22 enter22 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3
Xenter23 tb11 fwd23 enter23 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3

* merge chain A, even turns
* 2p/3n fins at 46 nm: half a unit each, width kept
* head 3p/6n fins: drives the 64 interpolator inputs, leading edge kept slow
* for the interpolator, stack sized for the trailing edge
Xmerge_a22 vdd enter22 merge_a22 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a21 merge_a22 vdd merge_a21 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a20 merge_a21 enter20 merge_a20 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a19 merge_a20 vdd merge_a19 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a18 merge_a19 enter18 merge_a18 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a17 merge_a18 vdd merge_a17 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a16 merge_a17 enter16 merge_a16 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a15 merge_a16 vdd merge_a15 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a14 merge_a15 enter14 merge_a14 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a13 merge_a14 vdd merge_a13 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a12 merge_a13 enter12 merge_a12 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a11 merge_a12 vdd merge_a11 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a10 merge_a11 enter10 merge_a10 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a9 merge_a10 vdd merge_a9 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a8 merge_a9 enter8 merge_a8 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a7 merge_a8 vdd merge_a7 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a6 merge_a7 enter6 merge_a6 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a5 merge_a6 vdd merge_a5 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a4 merge_a5 enter4 merge_a4 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a3 merge_a4 vdd merge_a3 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a2 merge_a3 enter2 merge_a2 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a1 merge_a2 vdd merge_a1 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_a0 merge_a1 enter0 ca vdd vss dcc_coarse_line_nand2 pfins=3 nfins=6

* merge chain B, odd turns
* 2p/3n fins at 46 nm: as chain A
Xmerge_b23 vdd enter23 merge_b23 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b22 merge_b23 vdd merge_b22 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b21 merge_b22 enter21 merge_b21 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b20 merge_b21 vdd merge_b20 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b19 merge_b20 enter19 merge_b19 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b18 merge_b19 vdd merge_b18 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b17 merge_b18 enter17 merge_b17 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b16 merge_b17 vdd merge_b16 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b15 merge_b16 enter15 merge_b15 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b14 merge_b15 vdd merge_b14 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b13 merge_b14 enter13 merge_b13 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b12 merge_b13 vdd merge_b12 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b11 merge_b12 enter11 merge_b11 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b10 merge_b11 vdd merge_b10 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b9 merge_b10 enter9 merge_b9 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b8 merge_b9 vdd merge_b8 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b7 merge_b8 enter7 merge_b7 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b6 merge_b7 vdd merge_b6 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b5 merge_b6 enter5 merge_b5 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b4 merge_b5 vdd merge_b4 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b3 merge_b4 enter3 merge_b3 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b2 merge_b3 vdd merge_b2 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
Xmerge_b1 merge_b2 enter1 merge_b1 vdd vss dcc_coarse_line_nand2 pfins=2 nfins=3 length=46n
* 3p/3n fins: minimum length, as the tap inverter of chain A
Xmerge_b0 merge_b1 vdd merge_b0 vdd vss dcc_coarse_line_nand2 pfins=3 nfins=3
* 3p/3n fins: drives the 64 interpolator inputs, both edges as ca
Xcb merge_b0 cb vdd vss dcc_coarse_line_inv pfins=3 nfins=3

* far and mid taps
* 2 fins: light load on the forward nodes, 4 fins: far drives three blocks
Xfar_pre fwd23 far_pre vdd vss dcc_coarse_line_inv pfins=2 nfins=2
Xfar far_pre far vdd vss dcc_coarse_line_inv pfins=4 nfins=4
Xmid fwd12 mid vdd vss dcc_coarse_line_inv pfins=2 nfins=2

* strobe buffers
* 3 and 4 fins: 26 samplers on each phase
Xstrobe_bar strobe strobe_bar vdd vss dcc_coarse_line_inv pfins=3 nfins=3
Xstrobe_buf strobe_bar strobe_buf vdd vss dcc_coarse_line_inv pfins=4 nfins=4

* samplers, inputs normalised to active high
Xsample0 tap0 strobe_buf strobe_bar tq0 vdd vss dcc_coarse_line_sampler
Xsample1 fwd1 strobe_buf strobe_bar tq1 vdd vss dcc_coarse_line_sampler
Xsample2 tap2 strobe_buf strobe_bar tq2 vdd vss dcc_coarse_line_sampler
Xsample3 fwd3 strobe_buf strobe_bar tq3 vdd vss dcc_coarse_line_sampler
Xsample4 tap4 strobe_buf strobe_bar tq4 vdd vss dcc_coarse_line_sampler
Xsample5 fwd5 strobe_buf strobe_bar tq5 vdd vss dcc_coarse_line_sampler
Xsample6 tap6 strobe_buf strobe_bar tq6 vdd vss dcc_coarse_line_sampler
Xsample7 fwd7 strobe_buf strobe_bar tq7 vdd vss dcc_coarse_line_sampler
Xsample8 tap8 strobe_buf strobe_bar tq8 vdd vss dcc_coarse_line_sampler
Xsample9 fwd9 strobe_buf strobe_bar tq9 vdd vss dcc_coarse_line_sampler
Xsample10 tap10 strobe_buf strobe_bar tq10 vdd vss dcc_coarse_line_sampler
Xsample11 fwd11 strobe_buf strobe_bar tq11 vdd vss dcc_coarse_line_sampler
Xsample12 tap12 strobe_buf strobe_bar tq12 vdd vss dcc_coarse_line_sampler
Xsample13 fwd13 strobe_buf strobe_bar tq13 vdd vss dcc_coarse_line_sampler
Xsample14 tap14 strobe_buf strobe_bar tq14 vdd vss dcc_coarse_line_sampler
Xsample15 fwd15 strobe_buf strobe_bar tq15 vdd vss dcc_coarse_line_sampler
Xsample16 tap16 strobe_buf strobe_bar tq16 vdd vss dcc_coarse_line_sampler
Xsample17 fwd17 strobe_buf strobe_bar tq17 vdd vss dcc_coarse_line_sampler
Xsample18 tap18 strobe_buf strobe_bar tq18 vdd vss dcc_coarse_line_sampler
Xsample19 fwd19 strobe_buf strobe_bar tq19 vdd vss dcc_coarse_line_sampler
Xsample20 tap20 strobe_buf strobe_bar tq20 vdd vss dcc_coarse_line_sampler
Xsample21 fwd21 strobe_buf strobe_bar tq21 vdd vss dcc_coarse_line_sampler
Xsample22 tap22 strobe_buf strobe_bar tq22 vdd vss dcc_coarse_line_sampler
Xsample23 fwd23 strobe_buf strobe_bar tq23 vdd vss dcc_coarse_line_sampler
Xsample24 pulse strobe_buf strobe_bar tq24 vdd vss dcc_coarse_line_sampler
Xsample25 far strobe_buf strobe_bar tq25 vdd vss dcc_coarse_line_sampler

* wire loads
Cw_stretch1 stretch1 vss {cwire*kc}
Cw_stretch2 stretch2 vss {cwire*kc}
Cw_fwd0 fwd0 vss {cwire*kc}
Cw_fwd1 fwd1 vss {cwire*kc}
Cw_fwd2 fwd2 vss {cwire*kc}
Cw_fwd3 fwd3 vss {cwire*kc}
Cw_fwd4 fwd4 vss {cwire*kc}
Cw_fwd5 fwd5 vss {cwire*kc}
Cw_fwd6 fwd6 vss {cwire*kc}
Cw_fwd7 fwd7 vss {cwire*kc}
Cw_fwd8 fwd8 vss {cwire*kc}
Cw_fwd9 fwd9 vss {cwire*kc}
Cw_fwd10 fwd10 vss {cwire*kc}
Cw_fwd11 fwd11 vss {cwire*kc}
Cw_fwd12 fwd12 vss {cwire*kc}
Cw_fwd13 fwd13 vss {cwire*kc}
Cw_fwd14 fwd14 vss {cwire*kc}
Cw_fwd15 fwd15 vss {cwire*kc}
Cw_fwd16 fwd16 vss {cwire*kc}
Cw_fwd17 fwd17 vss {cwire*kc}
Cw_fwd18 fwd18 vss {cwire*kc}
Cw_fwd19 fwd19 vss {cwire*kc}
Cw_fwd20 fwd20 vss {cwire*kc}
Cw_fwd21 fwd21 vss {cwire*kc}
Cw_fwd22 fwd22 vss {cwire*kc}
Cw_fwd23 fwd23 vss {cwire*kc}
Cw_tap0 tap0 vss {cwire*kc}
Cw_enter0 enter0 vss {cwire*kc}
Cw_enter1 enter1 vss {cwire*kc}
Cw_tap2 tap2 vss {cwire*kc}
Cw_enter2 enter2 vss {cwire*kc}
Cw_enter3 enter3 vss {cwire*kc}
Cw_tap4 tap4 vss {cwire*kc}
Cw_enter4 enter4 vss {cwire*kc}
Cw_enter5 enter5 vss {cwire*kc}
Cw_tap6 tap6 vss {cwire*kc}
Cw_enter6 enter6 vss {cwire*kc}
Cw_enter7 enter7 vss {cwire*kc}
Cw_tap8 tap8 vss {cwire*kc}
Cw_enter8 enter8 vss {cwire*kc}
Cw_enter9 enter9 vss {cwire*kc}
Cw_tap10 tap10 vss {cwire*kc}
Cw_enter10 enter10 vss {cwire*kc}
Cw_enter11 enter11 vss {cwire*kc}
Cw_tap12 tap12 vss {cwire*kc}
Cw_enter12 enter12 vss {cwire*kc}
Cw_enter13 enter13 vss {cwire*kc}
Cw_tap14 tap14 vss {cwire*kc}
Cw_enter14 enter14 vss {cwire*kc}
Cw_enter15 enter15 vss {cwire*kc}
Cw_tap16 tap16 vss {cwire*kc}
Cw_enter16 enter16 vss {cwire*kc}
Cw_enter17 enter17 vss {cwire*kc}
Cw_tap18 tap18 vss {cwire*kc}
Cw_enter18 enter18 vss {cwire*kc}
Cw_enter19 enter19 vss {cwire*kc}
Cw_tap20 tap20 vss {cwire*kc}
Cw_enter20 enter20 vss {cwire*kc}
Cw_enter21 enter21 vss {cwire*kc}
Cw_tap22 tap22 vss {cwire*kc}
Cw_enter22 enter22 vss {cwire*kc}
Cw_enter23 enter23 vss {cwire*kc}
Cw_merge_a22 merge_a22 vss {cwire*kc}
Cw_merge_a21 merge_a21 vss {cwire*kc}
Cw_merge_a20 merge_a20 vss {cwire*kc}
Cw_merge_a19 merge_a19 vss {cwire*kc}
Cw_merge_a18 merge_a18 vss {cwire*kc}
Cw_merge_a17 merge_a17 vss {cwire*kc}
Cw_merge_a16 merge_a16 vss {cwire*kc}
Cw_merge_a15 merge_a15 vss {cwire*kc}
Cw_merge_a14 merge_a14 vss {cwire*kc}
Cw_merge_a13 merge_a13 vss {cwire*kc}
Cw_merge_a12 merge_a12 vss {cwire*kc}
Cw_merge_a11 merge_a11 vss {cwire*kc}
Cw_merge_a10 merge_a10 vss {cwire*kc}
Cw_merge_a9 merge_a9 vss {cwire*kc}
Cw_merge_a8 merge_a8 vss {cwire*kc}
Cw_merge_a7 merge_a7 vss {cwire*kc}
Cw_merge_a6 merge_a6 vss {cwire*kc}
Cw_merge_a5 merge_a5 vss {cwire*kc}
Cw_merge_a4 merge_a4 vss {cwire*kc}
Cw_merge_a3 merge_a3 vss {cwire*kc}
Cw_merge_a2 merge_a2 vss {cwire*kc}
Cw_merge_a1 merge_a1 vss {cwire*kc}
Cw_merge_b23 merge_b23 vss {cwire*kc}
Cw_merge_b22 merge_b22 vss {cwire*kc}
Cw_merge_b21 merge_b21 vss {cwire*kc}
Cw_merge_b20 merge_b20 vss {cwire*kc}
Cw_merge_b19 merge_b19 vss {cwire*kc}
Cw_merge_b18 merge_b18 vss {cwire*kc}
Cw_merge_b17 merge_b17 vss {cwire*kc}
Cw_merge_b16 merge_b16 vss {cwire*kc}
Cw_merge_b15 merge_b15 vss {cwire*kc}
Cw_merge_b14 merge_b14 vss {cwire*kc}
Cw_merge_b13 merge_b13 vss {cwire*kc}
Cw_merge_b12 merge_b12 vss {cwire*kc}
Cw_merge_b11 merge_b11 vss {cwire*kc}
Cw_merge_b10 merge_b10 vss {cwire*kc}
Cw_merge_b9 merge_b9 vss {cwire*kc}
Cw_merge_b8 merge_b8 vss {cwire*kc}
Cw_merge_b7 merge_b7 vss {cwire*kc}
Cw_merge_b6 merge_b6 vss {cwire*kc}
Cw_merge_b5 merge_b5 vss {cwire*kc}
Cw_merge_b4 merge_b4 vss {cwire*kc}
Cw_merge_b3 merge_b3 vss {cwire*kc}
Cw_merge_b2 merge_b2 vss {cwire*kc}
Cw_merge_b1 merge_b1 vss {cwire*kc}
Cw_merge_b0 merge_b0 vss {cwire*kc}
Cw_far_pre far_pre vss {cwire*kc}
Cw_strobe_bar strobe_bar vss {cwire*kc}
Cw_strobe_buf strobe_buf vss {cwire*kc}
.ends dcc_coarse_line
