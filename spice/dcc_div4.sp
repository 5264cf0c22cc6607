* ============================================================================
* dcc_div4.sp                 TSPC divide-by-four with keepers
* ============================================================================

* Two inverting TSPC flops on ck_ref form a twisted ring, so every output
* edge follows a ck_ref rising edge and no state is illegal.
.subckt dcc_div4 ck_ref clk_logic vdd vss

* ----------------------------------------------------------------------------
* First flop, samples second_state
* ----------------------------------------------------------------------------
Nfirst_p1           first_stack1    second_state    vdd             vdd pmos_lvt  nfin=2 l=20n    $ 2 fins: beats the sense keeper
Nfirst_p2           first_sense     ck_ref          first_stack1    vdd pmos_lvt  nfin=2 l=20n    $ 2 fins: beats the sense keeper
Nfirst_n1           first_sense     second_state    vss             vss nmos_lvt  nfin=1 l=20n    $ 1 fin: light sense node
Nfirst_p3           first_charge    ck_ref          vdd             vdd pmos_slvt nfin=2 l=20n    $ 2 fins: precharge in a 62 ps low phase
Nfirst_n2           first_charge    first_sense     first_stack2    vss nmos_slvt nfin=2 l=20n    $ 2 fins: two-high stack
Nfirst_n3           first_stack2    ck_ref          vss             vss nmos_slvt nfin=2 l=20n    $ 2 fins: two-high stack
Nfirst_p4           first_state     first_charge    vdd             vdd pmos_slvt nfin=2 l=20n    $ 2 fins: drives the next flop
Nfirst_n4           first_state     ck_ref          first_stack3    vss nmos_slvt nfin=2 l=20n    $ 2 fins: two-high stack
Nfirst_n5           first_stack3    first_charge    vss             vss nmos_slvt nfin=2 l=20n    $ 2 fins: two-high stack

Nfirst_n6           first_state_b   first_state     vss             vss nmos_lvt  nfin=1 l=20n    $ 1 fin: ring inverter and keeper sense
Nfirst_p6           first_state_b   first_state     vdd             vdd pmos_lvt  nfin=1 l=20n    $ 1 fin: ring inverter and keeper sense

* Keepers hold every dynamic node through a stopped clock at 125 C. The
* sense keeper acts only while ck_ref is high, so it never fights stage one.
Nfirst_keeper1      first_sense     first_charge    first_stack4    vss nmos_rvt  nfin=1 l=100n   $ 100 nm: weak, holds sense low
Nfirst_keeper6      first_stack4    ck_ref          vss             vss nmos_rvt  nfin=1 l=20n    $ 1 fin: keeper off while stage one drives
Nfirst_keeper2      first_charge    first_state     vdd             vdd pmos_rvt  nfin=1 l=100n   $ 100 nm: weak, holds charge high
Nfirst_keeper3      first_charge    first_state     vss             vss nmos_rvt  nfin=1 l=100n   $ 100 nm: weak, holds charge low
Nfirst_keeper4      first_state     first_state_b   vdd             vdd pmos_rvt  nfin=1 l=100n   $ 100 nm: weak, holds state high
Nfirst_keeper5      first_state     first_state_b   vss             vss nmos_rvt  nfin=1 l=100n   $ 100 nm: weak, holds state low

* ----------------------------------------------------------------------------
* Second flop, samples first_state_b
* ----------------------------------------------------------------------------
Nsecond_p1          second_stack1   first_state_b   vdd             vdd pmos_lvt  nfin=2 l=20n    $ 2 fins: beats the sense keeper
Nsecond_p2          second_sense    ck_ref          second_stack1   vdd pmos_lvt  nfin=2 l=20n    $ 2 fins: beats the sense keeper
Nsecond_n1          second_sense    first_state_b   vss             vss nmos_lvt  nfin=1 l=20n    $ 1 fin: light sense node
Nsecond_p3          second_charge   ck_ref          vdd             vdd pmos_slvt nfin=2 l=20n    $ 2 fins: precharge in a 62 ps low phase
Nsecond_n2          second_charge   second_sense    second_stack2   vss nmos_slvt nfin=2 l=20n    $ 2 fins: two-high stack
Nsecond_n3          second_stack2   ck_ref          vss             vss nmos_slvt nfin=2 l=20n    $ 2 fins: two-high stack
Nsecond_p4          second_state    second_charge   vdd             vdd pmos_slvt nfin=2 l=20n    $ 2 fins: drives the ring and buffer
Nsecond_n4          second_state    ck_ref          second_stack3   vss nmos_slvt nfin=2 l=20n    $ 2 fins: two-high stack
Nsecond_n5          second_stack3   second_charge   vss             vss nmos_slvt nfin=2 l=20n    $ 2 fins: two-high stack

Nsecond_keeper1     second_sense    second_charge   second_stack4   vss nmos_rvt  nfin=1 l=100n   $ 100 nm: weak, holds sense low
Nsecond_keeper6     second_stack4   ck_ref          vss             vss nmos_rvt  nfin=1 l=20n    $ 1 fin: keeper off while stage one drives
Nsecond_keeper2     second_charge   second_state    vdd             vdd pmos_rvt  nfin=1 l=100n   $ 100 nm: weak, holds charge high
Nsecond_keeper3     second_charge   second_state    vss             vss nmos_rvt  nfin=1 l=100n   $ 100 nm: weak, holds charge low
Nsecond_keeper4     second_state    output_b        vdd             vdd pmos_rvt  nfin=1 l=100n   $ 100 nm: weak, holds state high
Nsecond_keeper5     second_state    output_b        vss             vss nmos_rvt  nfin=1 l=100n   $ 100 nm: weak, holds state low

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
Noutput_n1          output_b        second_state    vss             vss nmos_slvt nfin=2 l=20n    $ 2 fins: fanout of two into the driver
Noutput_p1          output_b        second_state    vdd             vdd pmos_slvt nfin=2 l=20n    $ 2 fins: fanout of two into the driver
Noutput_n2          clk_logic       output_b        vss             vss nmos_slvt nfin=3 l=20n    $ 3 fins: bridge input and 2 fF
Noutput_p2          clk_logic       output_b        vdd             vdd pmos_slvt nfin=3 l=20n    $ 3 fins: bridge input and 2 fF

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_first_stack1       first_stack1      vss  {cwire*kc}
Cw_first_sense        first_sense       vss  {cwire*kc}
Cw_first_charge       first_charge      vss  {cwire*kc}
Cw_first_stack2       first_stack2      vss  {cwire*kc}
Cw_first_state        first_state       vss  {cwire*kc}
Cw_first_stack3       first_stack3      vss  {cwire*kc}
Cw_first_state_b      first_state_b     vss  {cwire*kc}
Cw_second_stack1      second_stack1     vss  {cwire*kc}
Cw_second_sense       second_sense      vss  {cwire*kc}
Cw_second_charge      second_charge     vss  {cwire*kc}
Cw_second_stack2      second_stack2     vss  {cwire*kc}
Cw_second_state       second_state      vss  {cwire*kc}
Cw_second_stack3      second_stack3     vss  {cwire*kc}
Cw_first_stack4       first_stack4      vss  {cwire*kc}
Cw_second_stack4      second_stack4     vss  {cwire*kc}
Cw_output_b           output_b          vss  {cwire*kc}

.ends dcc_div4
