* ============================================================================
* dcc_bbpd.sp                 arbiter phase detector with retiming
* ============================================================================

.subckt dcc_bbpd qrx ck_ref clk_logic pd_early vdd vss

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
* Both buffers are identical and see identical loads, because any difference
* is static phase offset.
Nbuffer_qrx_n1      qrx_n           qrx             vss             vss nmos_slvt nfin=2 l=20n    $ 2 fins: input load matches a kit x1 gate
Nbuffer_qrx_p1      qrx_n           qrx             vdd             vdd pmos_slvt nfin=2 l=20n    $ 2 fins: input load matches a kit x1 gate
Nbuffer_qrx_n2      race_qrx        qrx_n           vss             vss nmos_slvt nfin=2 l=20n    $ 2 fins: sharp edge into the arbiter
Nbuffer_qrx_p2      race_qrx        qrx_n           vdd             vdd pmos_slvt nfin=2 l=20n    $ 2 fins: sharp edge into the arbiter

Nbuffer_ref_n1      ref_n           ck_ref          vss             vss nmos_slvt nfin=2 l=20n    $ 2 fins: same as the qrx buffer
Nbuffer_ref_p1      ref_n           ck_ref          vdd             vdd pmos_slvt nfin=2 l=20n    $ 2 fins: same as the qrx buffer
Nbuffer_ref_n2      race_ref        ref_n           vss             vss nmos_slvt nfin=2 l=20n    $ 2 fins: same as the qrx buffer
Nbuffer_ref_p2      race_ref        ref_n           vdd             vdd pmos_slvt nfin=2 l=20n    $ 2 fins: same as the qrx buffer

* ----------------------------------------------------------------------------
* Arbiter
* ----------------------------------------------------------------------------
* grant_qrx falls when qrx rises first, grant_ref when ck_ref rises first.
Narbiter_qrx_p1     grant_qrx       race_qrx        vdd             vdd pmos_slvt nfin=1 l=20n    $ 1 fin: small load keeps the loop fast
Narbiter_qrx_p2     grant_qrx       grant_ref       vdd             vdd pmos_slvt nfin=1 l=20n    $ 1 fin: small load keeps the loop fast
Narbiter_qrx_n1     grant_qrx       grant_ref       arbiter_qrx_mid vss nmos_slvt nfin=2 l=20n    $ 2 fins: two-high stack
Narbiter_qrx_n2     arbiter_qrx_mid race_qrx        vss             vss nmos_slvt nfin=2 l=20n    $ 2 fins: two-high stack

Narbiter_ref_p1     grant_ref       race_ref        vdd             vdd pmos_slvt nfin=1 l=20n    $ 1 fin: mirror of the qrx half
Narbiter_ref_p2     grant_ref       grant_qrx       vdd             vdd pmos_slvt nfin=1 l=20n    $ 1 fin: mirror of the qrx half
Narbiter_ref_n1     grant_ref       grant_qrx       arbiter_ref_mid vss nmos_slvt nfin=2 l=20n    $ 2 fins: mirror of the qrx half
Narbiter_ref_n2     arbiter_ref_mid race_ref        vss             vss nmos_slvt nfin=2 l=20n    $ 2 fins: mirror of the qrx half

* A copy of the capture latch input on grant_ref balances the arbiter.
Ndummy_p1           dummy_a         grant_ref       vdd             vdd pmos_slvt nfin=2 l=20n    $ 2 fins: copy of the capture input
Ndummy_p2           dummy           hold            dummy_a         vdd pmos_slvt nfin=2 l=20n    $ 2 fins: copy of the capture input
Ndummy_n2           dummy           hold_n          dummy_b         vss nmos_slvt nfin=2 l=20n    $ 2 fins: copy of the capture input
Ndummy_n1           dummy_b         grant_ref       vss             vss nmos_slvt nfin=2 l=20n    $ 2 fins: copy of the capture input

* ----------------------------------------------------------------------------
* Capture clock
* ----------------------------------------------------------------------------
* both_high rises once both inputs are high. Split pull-up stacks give each
* input the same load.
Nboth_p1            both_a          qrx_n           vdd             vdd pmos_slvt nfin=1 l=20n    $ 1 fin: light load on the buffers
Nboth_p2            both_high       ref_n           both_a          vdd pmos_slvt nfin=1 l=20n    $ 1 fin: light load on the buffers
Nboth_p3            both_b          ref_n           vdd             vdd pmos_slvt nfin=1 l=20n    $ 1 fin: light load on the buffers
Nboth_p4            both_high       qrx_n           both_b          vdd pmos_slvt nfin=1 l=20n    $ 1 fin: light load on the buffers
Nboth_n1            both_high       qrx_n           vss             vss nmos_slvt nfin=1 l=20n    $ 1 fin: light load on the buffers
Nboth_n2            both_high       ref_n           vss             vss nmos_slvt nfin=1 l=20n    $ 1 fin: light load on the buffers

* The chain gives the arbiter about 30 ps to resolve before capture.
Ncapture_n1         capture_1       both_high       vss             vss nmos_lvt  nfin=1 l=20n    $ 1 fin: delay stage
Ncapture_p1         capture_1       both_high       vdd             vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: delay stage
Ncapture_n2         capture_2       capture_1       vss             vss nmos_lvt  nfin=1 l=20n    $ 1 fin: delay stage
Ncapture_p2         capture_2       capture_1       vdd             vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: delay stage
Ncapture_n3         hold_n          capture_2       vss             vss nmos_lvt  nfin=1 l=20n    $ 1 fin: drives two latch clocks
Ncapture_p3         hold_n          capture_2       vdd             vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: drives two latch clocks
Ncapture_n4         hold            hold_n          vss             vss nmos_lvt  nfin=1 l=20n    $ 1 fin: drives two latch clocks
Ncapture_p4         hold            hold_n          vdd             vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: drives two latch clocks

* ----------------------------------------------------------------------------
* Capture flop, rising edge of hold
* ----------------------------------------------------------------------------
* A clocked inverter keeps the latch off the arbiter nodes. The flop holds
* the decision after the shorter input phase ends and the arbiter flips.
* Hazard: master must cross mid-rail before hold rises, or a narrow win by
* qrx is read as late, so the input stage is fast.
Nlatch1_p1          latch1_a        grant_qrx       vdd             vdd pmos_slvt nfin=2 l=20n    $ 2 fins: master settles before hold rises
Nlatch1_p2          master          hold            latch1_a        vdd pmos_slvt nfin=2 l=20n    $ 2 fins: master settles before hold rises
Nlatch1_n2          master          hold_n          latch1_b        vss nmos_slvt nfin=2 l=20n    $ 2 fins: master settles before hold rises
Nlatch1_n1          latch1_b        grant_qrx       vss             vss nmos_slvt nfin=2 l=20n    $ 2 fins: master settles before hold rises
Nlatch1_n3          master_b        master          vss             vss nmos_lvt  nfin=1 l=20n    $ 1 fin: latch node
Nlatch1_p3          master_b        master          vdd             vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: latch node
Nlatch1_p4          latch1_c        master_b        vdd             vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: clocked feedback
Nlatch1_p5          master          hold_n          latch1_c        vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: clocked feedback
Nlatch1_n5          master          hold            latch1_d        vss nmos_lvt  nfin=1 l=20n    $ 1 fin: clocked feedback
Nlatch1_n4          latch1_d        master_b        vss             vss nmos_lvt  nfin=1 l=20n    $ 1 fin: clocked feedback

Nlatch2_n1          slave           hold            master_b        vss nmos_lvt  nfin=1 l=20n    $ 1 fin: pass gate
Nlatch2_p1          slave           hold_n          master_b        vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: pass gate
Nlatch2_n2          captured        slave           vss             vss nmos_lvt  nfin=1 l=20n    $ 1 fin: latch node
Nlatch2_p2          captured        slave           vdd             vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: latch node
Nlatch2_p3          latch2_c        captured        vdd             vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: clocked feedback
Nlatch2_p4          slave           hold            latch2_c        vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: clocked feedback
Nlatch2_n4          slave           hold_n          latch2_d        vss nmos_lvt  nfin=1 l=20n    $ 1 fin: clocked feedback
Nlatch2_n3          latch2_d        captured        vss             vss nmos_lvt  nfin=1 l=20n    $ 1 fin: clocked feedback

* ----------------------------------------------------------------------------
* Retiming clock
* ----------------------------------------------------------------------------
* Timing exception: the retiming flop samples 90 to 170 ps after clk_logic
* falls (ff to ss), 110 to 210 ps after the ck_ref edge that the divider
* follows, so that a decision captured up to about 90 ps after that edge is
* taken and the next race is still 100 ps away. The delay comes from
* three-high stacks into gate loads only, because an ideal capacitor's
* spread widened the corner ratio to 2.6.
Ndelay_n1a          delay_1         clk_logic       delay_1_n1      vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_n1b          delay_1_n1      clk_logic       delay_1_n2      vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_n1c          delay_1_n2      clk_logic       vss             vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p1a          delay_1         clk_logic       delay_1_p1      vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p1b          delay_1_p1      clk_logic       delay_1_p2      vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p1c          delay_1_p2      clk_logic       vdd             vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage

Ndelay_n2a          delay_2         delay_1         delay_2_n1      vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_n2b          delay_2_n1      delay_1         delay_2_n2      vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_n2c          delay_2_n2      delay_1         vss             vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p2a          delay_2         delay_1         delay_2_p1      vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p2b          delay_2_p1      delay_1         delay_2_p2      vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p2c          delay_2_p2      delay_1         vdd             vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage

Ndelay_n3a          delay_3         delay_2         delay_3_n1      vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_n3b          delay_3_n1      delay_2         delay_3_n2      vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_n3c          delay_3_n2      delay_2         vss             vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p3a          delay_3         delay_2         delay_3_p1      vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p3b          delay_3_p1      delay_2         delay_3_p2      vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p3c          delay_3_p2      delay_2         vdd             vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage

Ndelay_n4a          delay_4         delay_3         delay_4_n1      vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_n4b          delay_4_n1      delay_3         delay_4_n2      vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_n4c          delay_4_n2      delay_3         vss             vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p4a          delay_4         delay_3         delay_4_p1      vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p4b          delay_4_p1      delay_3         delay_4_p2      vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p4c          delay_4_p2      delay_3         vdd             vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage

Ndelay_n5a          delay_5         delay_4         delay_5_n1      vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_n5b          delay_5_n1      delay_4         delay_5_n2      vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_n5c          delay_5_n2      delay_4         vss             vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p5a          delay_5         delay_4         delay_5_p1      vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p5b          delay_5_p1      delay_4         delay_5_p2      vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p5c          delay_5_p2      delay_4         vdd             vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage

Ndelay_n6a          delay_6         delay_5         delay_6_n1      vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_n6b          delay_6_n1      delay_5         delay_6_n2      vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_n6c          delay_6_n2      delay_5         vss             vss nmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p6a          delay_6         delay_5         delay_6_p1      vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p6b          delay_6_p1      delay_5         delay_6_p2      vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage
Ndelay_p6c          delay_6_p2      delay_5         vdd             vdd pmos_slvt nfin=1 l=20n    $ 1 fin, three high: slow stage

Nsample_n1          sample_n        delay_6         vss             vss nmos_lvt  nfin=1 l=20n    $ 1 fin: drives two latch clocks
Nsample_p1          sample_n        delay_6         vdd             vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: drives two latch clocks
Nsample_n2          sample          sample_n        vss             vss nmos_lvt  nfin=1 l=20n    $ 1 fin: drives two latch clocks
Nsample_p2          sample          sample_n        vdd             vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: drives two latch clocks

* ----------------------------------------------------------------------------
* Retiming flop, falling edge of sample
* ----------------------------------------------------------------------------
Nlatch3_n1          retime          sample          captured        vss nmos_lvt  nfin=1 l=20n    $ 1 fin: pass gate
Nlatch3_p1          retime          sample_n        captured        vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: pass gate
Nlatch3_n2          retime_b        retime          vss             vss nmos_lvt  nfin=1 l=20n    $ 1 fin: latch node
Nlatch3_p2          retime_b        retime          vdd             vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: latch node
Nlatch3_p3          latch3_c        retime_b        vdd             vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: clocked feedback
Nlatch3_p4          retime          sample          latch3_c        vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: clocked feedback
Nlatch3_n4          retime          sample_n        latch3_d        vss nmos_lvt  nfin=1 l=20n    $ 1 fin: clocked feedback
Nlatch3_n3          latch3_d        retime_b        vss             vss nmos_lvt  nfin=1 l=20n    $ 1 fin: clocked feedback

Nlatch4_n1          output_b        sample_n        retime_b        vss nmos_lvt  nfin=1 l=20n    $ 1 fin: pass gate
Nlatch4_p1          output_b        sample          retime_b        vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: pass gate
Nlatch4_n2          pd_early        output_b        vss             vss nmos_lvt  nfin=2 l=20n    $ 2 fins: drives the bridge and wire
Nlatch4_p2          pd_early        output_b        vdd             vdd pmos_lvt  nfin=2 l=20n    $ 2 fins: drives the bridge and wire
Nlatch4_p3          latch4_c        pd_early        vdd             vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: clocked feedback
Nlatch4_p4          output_b        sample_n        latch4_c        vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: clocked feedback
Nlatch4_n4          output_b        sample          latch4_d        vss nmos_lvt  nfin=1 l=20n    $ 1 fin: clocked feedback
Nlatch4_n3          latch4_d        pd_early        vss             vss nmos_lvt  nfin=1 l=20n    $ 1 fin: clocked feedback

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_qrx_n              qrx_n             vss  {cwire*kc}
Cw_ref_n              ref_n             vss  {cwire*kc}
Cw_race_qrx           race_qrx          vss  {cwire*kc}
Cw_race_ref           race_ref          vss  {cwire*kc}
Cw_grant_qrx          grant_qrx         vss  {cwire*kc}
Cw_grant_ref          grant_ref         vss  {cwire*kc}
Cw_arbiter_qrx_mid    arbiter_qrx_mid   vss  {cwire*kc}
Cw_arbiter_ref_mid    arbiter_ref_mid   vss  {cwire*kc}
Cw_dummy              dummy             vss  {cwire*kc}
Cw_dummy_a            dummy_a           vss  {cwire*kc}
Cw_dummy_b            dummy_b           vss  {cwire*kc}
Cw_both_a             both_a            vss  {cwire*kc}
Cw_both_b             both_b            vss  {cwire*kc}
Cw_both_high          both_high         vss  {cwire*kc}
Cw_capture_1          capture_1         vss  {cwire*kc}
Cw_capture_2          capture_2         vss  {cwire*kc}
Cw_hold_n             hold_n            vss  {cwire*kc}
Cw_hold               hold              vss  {cwire*kc}
Cw_latch1_a           latch1_a          vss  {cwire*kc}
Cw_latch1_b           latch1_b          vss  {cwire*kc}
Cw_master             master            vss  {cwire*kc}
Cw_master_b           master_b          vss  {cwire*kc}
Cw_slave              slave             vss  {cwire*kc}
Cw_captured           captured          vss  {cwire*kc}
Cw_delay_1            delay_1           vss  {cwire*kc}
Cw_delay_1_n1         delay_1_n1        vss  {cwire*kc}
Cw_delay_1_n2         delay_1_n2        vss  {cwire*kc}
Cw_delay_1_p1         delay_1_p1        vss  {cwire*kc}
Cw_delay_1_p2         delay_1_p2        vss  {cwire*kc}
Cw_delay_2            delay_2           vss  {cwire*kc}
Cw_delay_2_n1         delay_2_n1        vss  {cwire*kc}
Cw_delay_2_n2         delay_2_n2        vss  {cwire*kc}
Cw_delay_2_p1         delay_2_p1        vss  {cwire*kc}
Cw_delay_2_p2         delay_2_p2        vss  {cwire*kc}
Cw_delay_3            delay_3           vss  {cwire*kc}
Cw_delay_3_n1         delay_3_n1        vss  {cwire*kc}
Cw_delay_3_n2         delay_3_n2        vss  {cwire*kc}
Cw_delay_3_p1         delay_3_p1        vss  {cwire*kc}
Cw_delay_3_p2         delay_3_p2        vss  {cwire*kc}
Cw_delay_4            delay_4           vss  {cwire*kc}
Cw_delay_4_n1         delay_4_n1        vss  {cwire*kc}
Cw_delay_4_n2         delay_4_n2        vss  {cwire*kc}
Cw_delay_4_p1         delay_4_p1        vss  {cwire*kc}
Cw_delay_4_p2         delay_4_p2        vss  {cwire*kc}
Cw_delay_5            delay_5           vss  {cwire*kc}
Cw_delay_5_n1         delay_5_n1        vss  {cwire*kc}
Cw_delay_5_n2         delay_5_n2        vss  {cwire*kc}
Cw_delay_5_p1         delay_5_p1        vss  {cwire*kc}
Cw_delay_5_p2         delay_5_p2        vss  {cwire*kc}
Cw_delay_6            delay_6           vss  {cwire*kc}
Cw_delay_6_n1         delay_6_n1        vss  {cwire*kc}
Cw_delay_6_n2         delay_6_n2        vss  {cwire*kc}
Cw_delay_6_p1         delay_6_p1        vss  {cwire*kc}
Cw_delay_6_p2         delay_6_p2        vss  {cwire*kc}
Cw_sample_n           sample_n          vss  {cwire*kc}
Cw_sample             sample            vss  {cwire*kc}
Cw_retime             retime            vss  {cwire*kc}
Cw_retime_b           retime_b          vss  {cwire*kc}
Cw_output_b           output_b          vss  {cwire*kc}
Cw_latch1_c           latch1_c          vss  {cwire*kc}
Cw_latch1_d           latch1_d          vss  {cwire*kc}
Cw_latch2_c           latch2_c          vss  {cwire*kc}
Cw_latch2_d           latch2_d          vss  {cwire*kc}
Cw_latch3_c           latch3_c          vss  {cwire*kc}
Cw_latch3_d           latch3_d          vss  {cwire*kc}
Cw_latch4_c           latch4_c          vss  {cwire*kc}
Cw_latch4_d           latch4_d          vss  {cwire*kc}

.ends dcc_bbpd
