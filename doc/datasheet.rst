.. ============================================================================
.. datasheet.rst               galdutylock duty-cycle corrector datasheet
.. ============================================================================

==========================================
galdutylock duty-cycle corrector datasheet
==========================================

1. Description
==============

galdutylock corrects the duty cycle of a 1.6 to 3.2 GHz tile clock on ASAP7
to 50 % and keeps the output's rising edge on the input's. One pulse makes two
passes through one delay line in every period. Pass 1 starts at the input's
rising edge, runs at the fall code and toggles the output low. The output's
falling edge is relaunched through a receiver identical to the input's, and
pass 2 runs at the rise code and toggles the output high at the next input
edge. A bang-bang detector compares the output's rising edge, through a third
identical receiver, with the input's. Every figure in this sheet is from the
schematic (pre-layout, the kit's predictive models) unless it says model.

2. Blocks
=========

Each block is one hand-written SPICE subcircuit in `spice/`, and
`spice/dcc_core.sp` connects them. The table below gives each block, its job
and its transistor count, counted by `python3 -m galdutylock.netlist`.

.. list-table::
   :header-rows: 1
   :widths: 18 62 12

   * - Block
     - Contents
     - Transistors
   * - dcc_inbuf
     - CLK_IN receiver and an identical q_rep receiver with equal loads, launch gate latched while ck_ref is low, relaunch selector, bypass clock path skewed by the input's RC average, glitch-free bypass handshake
     - 168
   * - dcc_pulsegen
     - Two identical edge-to-pulse sections ORed onto the line input, TDC one-shot launch and strobe
     - 122
   * - dcc_coarse_line
     - 24 lattice units with one forward and two merge chains, 26 TDC samplers
     - 634
   * - dcc_fine_line
     - Interpolator of 32 equal tristate driver pairs between ca and cb, with holds that keep each disabled leg's stack at the rails
     - 450
   * - dcc_pass_select
     - 2:1 transmission-gate select of all 56 code bits by pass, far and mid-line pass counters with capture
     - 356
   * - dcc_outflop
     - Tag latch, toggle flop with a slave window, port stage of two gated NAND legs into a NAND multiplexer and driver, identical replica stage into 20 fF
     - 82
   * - dcc_bbpd
     - Matched input buffers, NAND arbiter, capture while both inputs are high, retiming on clk_logic
     - 108
   * - dcc_div4
     - TSPC divide-by-four of ck_ref with keepers, the logic's clock
     - 36
   * - dcc_core
     - All of the above
     - 1,956

The pass path (receivers, pulse generator, line, interpolator, toggle flop and
output stages) is SLVT. Every local net carries the wire load {cwire*kc}, and
every net between blocks carries one more in the core netlist.

2.1 Coarse line
---------------

The line has 24 lattice units, each one forward stage and one merge stage. Its
forward chain always runs to the far end, where it feeds the far pass counter
and, in TDC mode, the relaunch. Merge chain A turns at even units and merge
chain B at odd units, so the interpolator's two inputs ca and cb are one unit
apart. A TDC sampler sits on every forward node, on the line input and on the
far end, and samples on a one-shot strobe.

2.2 Code
--------

A code c is written as c = 32 k + w, with unit k from 0 to 22 and w from 0 to
31. For even k, chain A turns at unit k and chain B at unit k + 1, and w of
the 32 interpolator pairs are driven from cb. For odd k, chain B turns at
unit k and chain A at unit k + 1, and w pairs are driven from ca. No two
codes select the same delay. The largest code is 735.

Within a unit a one-step change flips one weight bit. A step across a unit
boundary moves the last weight and the turn of the chain that it empties,
and a mix of the new turn with the old weight would land two steps from the
old code. While launches run, the code register therefore makes such a step
in two logic cycles, the weight before the turn going up and the turn
before the weight going down. Between the two, every weight sits on the tap
that both units share, which times within 0.2 ps of the boundary code. Every
register update then flips at most two bits, and any mix of old and new bits
lands within one step of both (tests/logic/code_encode_tb.sv). A search
writes only while launches are paused, so its steps load at once. In
tracking, a run of steps through a boundary costs one decision more.

2.3 Per-pass select and toggle flop
-----------------------------------

The pass select block switches every code bit between the fall and rise codes
with the toggle flop's state, so pass 1 runs at the fall code and pass 2 at
the rise code. In the duty search both passes run at the fall code. The
toggle flop takes the state of the pass that ended from a tag latch, which the
pass 1 and pass 2 launch pulses set and clear, so a lost or extra event cannot
invert the output for longer than one period. While launches are paused, hold
sets the flop to 1, so every search step starts from the same state.

2.4 Core ports
--------------

The tables of sections 2.4 to 2.6 were made by reading the port lists of the
subcircuit dcc_core in `spice/dcc_core.sp` and of the module dcc_logic in
`rtl/dcc_logic.sv`, the register map of `rtl/dcc_registers.sv` and the use
of each field in `rtl/dcc_sequencer.sv`, `rtl/dcc_search.sv` and
`rtl/dcc_track.sv`. The table below gives the ports of the core. Every
input from the logic changes only at clk_logic rising edges, and every
output sampled on the TDC strobe holds still from the strobe until the
logic arms the TDC again.

.. list-table::
   :header-rows: 1
   :widths: 20 10 8 18 44

   * - Port
     - Direction
     - Width
     - Clock domain
     - Meaning
   * - clk_in
     - input
     - 1
     - CLK_IN
     - Tile clock, 1.6 to 3.2 GHz, 20 to 80 % duty. Its rising edge launches pass 1.
   * - rst
     - input
     - 1
     - asynchronous
     - Active high. Sets the bypass handshake to bypass, so CLK_OUT follows CLK_IN.
   * - fall_ta0 to fall_ta11
     - input
     - 12
     - clk_logic
     - Fall code, turn bits of merge chain A, one for each even unit 0 to 22.
   * - fall_tb0 to fall_tb11
     - input
     - 12
     - clk_logic
     - Fall code, turn bits of merge chain B, one for each odd unit 1 to 23.
   * - fall_w0 to fall_w31
     - input
     - 32
     - clk_logic
     - Fall code, interpolator weights (section 2.2).
   * - rise_ta0 to rise_ta11, rise_tb0 to rise_tb11, rise_w0 to rise_w31
     - input
     - 56
     - clk_logic
     - Rise code, the same bits as the fall code.
   * - duty_mode
     - input
     - 1
     - clk_logic
     - 1 runs pass 2 at the fall code as well, for the duty search.
   * - launch_en
     - input
     - 1
     - clk_logic
     - 1 lets each CLK_IN rising edge launch a pass, 0 pauses the launches. The launch gate latch takes it while CLK_IN is low, so a change never cuts a launch.
   * - tdc_mode
     - input
     - 1
     - clk_logic
     - 1 sends the pulse forward through the whole line and relaunches it from the far end, for the TDC.
   * - tdc_arm
     - input
     - 1
     - clk_logic
     - 1 arms the TDC one-shot, which launches on the next ck_ref edge and strobes on the one after. 0 clears the one-shot and the pass counters.
   * - byp_req
     - input
     - 1
     - clk_logic
     - 1 requests CLK_OUT from the bypass path, 0 from the corrected clock. The handshake switches without a runt.
   * - clk_out
     - output
     - 1
     - CLK_IN in bypass, corrected clock in lock
     - CLK_OUT, the port, specified into 20 fF.
   * - clk_logic
     - output
     - 1
     - CLK_IN divided by four
     - The logic's clock, 400 to 800 MHz, from the TSPC divider on ck_ref.
   * - pd_early
     - output
     - 1
     - clk_logic, retimed on its falling edge
     - Detector decision, 1 where the output replica's rising edge led the input's.
   * - byp_ack
     - output
     - 1
     - bypass clock, asynchronous to clk_logic
     - 1 while the port is on the bypass path. The logic retimes it with two flops.
   * - tq0 to tq25
     - output
     - 26
     - TDC strobe
     - TDC samples, tq0 to tq23 of units 0 to 23 (the tap of an even unit, the forward node of an odd one), tq24 of the line input and tq25 of the far end.
   * - pf0, pf1
     - output
     - 2
     - TDC strobe
     - Far-end pass counter, laps of the pulse through the whole line.
   * - pm0, pm1
     - output
     - 2
     - TDC strobe
     - Mid-line pass counter.
   * - supply, ground
     - supply
     - 2
     -
     - 0.7 V supply and ground. The nets are not named vdd and vss, since ngspice rewrites a node named like a parameter beyond the 100th node of an instance line.

2.5 Logic ports
---------------

The table below gives the ports of the logic. clk is the core's clk_logic,
pass_far and pass_mid are the core's pf and pm (bit 0 on pf0 and pm0), and
every code and mode output drives the core's input of the same name. The
module's parameters are RECIRC_HALF_UNITS (7), SEED_SCALE (130),
HOLD_WINDOW (42) and AVERAGE_DECISIONS (16).

.. list-table::
   :header-rows: 1
   :widths: 20 10 8 18 44

   * - Port
     - Direction
     - Width
     - Clock domain
     - Meaning
   * - clk
     - input
     - 1
     - clk_logic
     - Logic clock.
   * - rst
     - input
     - 1
     - asynchronous
     - Active high. Resets every register and forces every output to its reset value from time 0. It must span one rising edge of clk.
   * - pd_early
     - input
     - 1
     - clk, changing at falling edges
     - Detector decision from the core.
   * - byp_ack
     - input
     - 1
     - asynchronous
     - Bypass acknowledge from the core, retimed by two flops.
   * - tq
     - input
     - 26
     - static when read
     - TDC samples, read by the TDC encoder.
   * - pass_far, pass_mid
     - input
     - 2 each
     - static when read
     - Far-end and mid-line pass counts.
   * - reg_address
     - input
     - 3
     - clk
     - Register address (section 2.6).
   * - reg_data
     - input
     - 10
     - clk
     - Write data.
   * - reg_write
     - input
     - 1
     - clk
     - Write strobe. The addressed register takes reg_data at a clk rising edge with reg_write high.
   * - fall_ta, fall_tb, fall_w
     - output
     - 12, 12, 32
     - clk
     - Fall code to the core. The reset value is code 0, each turn bus at 1 and the weights at 0.
   * - rise_ta, rise_tb, rise_w
     - output
     - 12, 12, 32
     - clk
     - Rise code to the core, reset as the fall code.
   * - duty_mode, launch_en, tdc_mode, tdc_arm
     - output
     - 1 each
     - clk
     - Mode bits to the core, 0 at reset.
   * - byp_req
     - output
     - 1
     - clk
     - Bypass request to the core, 1 at reset. It falls at lock.
   * - lock
     - output
     - 1
     - clk
     - 1 in lock, with the port on the corrected clock. 0 at reset.
   * - out_of_range
     - output
     - 1
     - clk
     - 1 where a TDC seed or a search leaves the line's range. The port then stays in bypass until a standby exit clears it. 0 at reset.

2.6 Registers
-------------

The register block is written through the register port and has no read
path. Every field is cleared by rst, except start_step, which resets to 8.
The sequencer reads preset_enable and preset_track only at its first start
after reset. A restart after a loss of lock or a standby exit always runs
the TDC. The closed-loop benches, whose decks have no register port, set the
fields by plusargs of the cosimulation wrapper `benches/dcc_logic_cosim.sv`.
The table below gives the register map. Writes to addresses 6 and 7 are
ignored.

.. list-table::
   :header-rows: 1
   :widths: 8 14 16 8 8 10 36

   * - Address
     - Register
     - Field, bits
     - Width
     - Reset
     - Access
     - Meaning
   * - 0
     - CONTROL
     - preset_enable, 0
     - 1
     - 0
     - write only
     - 1 starts from the preset codes instead of the TDC. The duty search then runs from preset_fall, and the phase search from preset_rise.
   * - 0
     - CONTROL
     - standby_request, 1
     - 1
     - 0
     - write only
     - 1 enters standby. The port moves to bypass, then the launches stop and the codes are held. 0 leaves standby and reruns the TDC, which keeps the held codes where the seed lies within HOLD_WINDOW codes of the fall code.
   * - 0
     - CONTROL
     - preset_track, 2
     - 1
     - 0
     - write only
     - With preset_enable, starts in tracking before lock at preset_fall and at preset_rise moved by preset_offset, with no search (the loop bench's start).
   * - 1
     - FALL_PRESET
     - preset_fall, 9 to 0
     - 10
     - 0
     - write only
     - Fall preset code, 0 to 735.
   * - 2
     - RISE_PRESET
     - preset_rise, 9 to 0
     - 10
     - 0
     - write only
     - Rise preset code, 0 to 735.
   * - 3
     - STEP
     - start_step, 7 to 0
     - 8
     - 8
     - write only
     - First step of each binary search, in codes. 0 is taken as 1.
   * - 4
     - INSERTION
     - insertion, 9 to 0
     - 10
     - 0
     - write only
     - Codes subtracted from the TDC seed, which takes up the TDC's constant offset (section 4.5).
   * - 5
     - OFFSET
     - preset_offset, 6 to 0
     - 7
     - 0
     - write only
     - Signed offset, -64 to 63 codes, added to preset_rise at the preset-tracking start. The sum is clamped to 0 to 735.

3. Operation
============

3.1 Sequence
------------

After reset the port is in bypass. The logic arms the TDC, seeds the fall code
from the measured period and runs the duty search with both passes at the fall
code, so that two passes fill one period whatever the insertion delay. A seed
up to 42 codes below code 0 clamps at 0. It then seeds the rise code from the
fall code and runs the phase search. Each search halves its step on every
reversal and ends at a step of 1 after four reversals. The tracker then takes
over with the port still in bypass, and lock is declared after four tracking
reversals with the rise code within 16 codes of the fall code. The port then
moves to the corrected clock. A search that ends a few codes off is corrected
by the tracker before lock, and loss of lock is counted only in lock.

In lock the rise code tracks by single steps, and the fall code follows the
rise code's drift averaged over 16 decisions, moving only when its target is
a whole step or more away, so a dithering rise code never moves it. Before
lock, sixteen equal decisions in a row or a rise code held at an end of the
line rerun the TDC and reseed both codes, so a frequency change during
tracking is never walked code by code. Loss of lock (eight equal decisions in
a row) and standby exit rerun the TDC, and the held codes are kept only if
the seed lies within 42 codes of the fall code. That window is the TDC's worst
decode error at any corner plus one unit (tdc bench, section 4.5), so a
relock at the same frequency never reseeds and a change between 1.6 and
3.2 GHz always does. On a match
after standby the tracker is loaded with the held codes and lock is declared
after four tracking reversals, with no search.

Standby first moves the port to bypass. The sequencer clears its byp_ack
synchroniser at the request and holds it clear for two more logic cycles, so
an acknowledge left high from an earlier switch-over is never taken, and it
stops the launches and holds the codes once byp_ack reads high after that.
The launches therefore stop 5 logic cycles after the sequencer sees the
request, which covers a handshake of up to 3 logic cycles. A request that
drops during the wait returns the sequencer to the state it left. The TDC
encoder reads a one-sample gap between leading edges as one edge, because
unit 22's tap and unit 23's forward node cross within 0.5 ps.

3.2 Search timing
-----------------

The logic runs on clk_logic, the input clock divided by four. The table below
gives one search step, with E(n) the input rising edges and clk_logic rising
at E(4n).

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - E(4n) rising clk_logic
     - The logic writes the new code with the line empty and sets launch_en.
   * - E(4n + 1)
     - The first launch after the pause runs both passes at the new code. It
       runs faster than a settled period (1.47 ps at ss against 0.66 ps for
       the next, a fine-step deck of the schematic, galdutylock design
       failures and fixes, 2.5), so its race is not used.
   * - E(4n + 2) to E(4n + 4)
     - The detector races each output rising edge against the next input
       edge, captures the result while both inputs are high, and retimes it
       112 to 221 ps after the ck_ref edge (ff to ss, bbpd bench, section
       4.4).
   * - E(4n + 4) rising clk_logic
     - Settle cycle. The logic ignores pd_early, which still holds the first
       period's race, and keeps the launches running.
   * - E(4n + 8) rising clk_logic
     - The logic reads pd_early from a settled period and pauses the
       launches, so the line empties before the next write.

One search decision therefore takes two logic cycles. In tracking, launch_en
stays high and codes change by one step at clk_logic rising edges, which the
reflected code makes safe at any instant.

4. Results
==========

Every figure below is from the schematic unless it says model. Each table
names the bench and the run that made it. The benches run through `signoff
sim signoff/dcc.toml BENCH --corner CORNER` (or `make BENCH CORNER=...`). The
detector is that of commit e5a91de and the TDC one-shot and the q_rep
receiver those of 31ca984. The line, model, loop, glitch and mismatch tables
and the logic bench's totals are from the whole sign-off run of `.ci/run` in
a clean clone of commit 03b922b, which holds the port stage and toggle flop
of design failures 1.23 and 1.24 and the interpolator holds of 1.25. A later
clean-clone run of 596603d, whose decks are those of 03b922b, gave the same
figures, and so did the clean-clone run of 26f640d, whose codes deck runs
as two halves (galdutylock design failures and fixes, 4.5) and which adds the flow and noise
benches. The loop table of section 4.3, the plots of sections 4.1 and 4.3
and the CPU times of section 5 are from the clean-clone run of d4b6bc8,
whose loop bench measures its own tables and delays the logic's outputs by
the routed clock-to-output, and whose other benches' figures are those of
26f640d, except the flow bench's of section 4.14, which are from d4b6bc8.
The noise plot of section 4.13 is from the run of 26f640d. `make
plots RUN=FOLDER` redraws the tuning curve and lock transients from a
sign-off run's folder (`tools/plot_tuning.py` and `tools/plot_loop.py`).
Every deck of a corner runs at one maximum time step, 2.5 ps at tt and ss
and 1.25 ps at ff, with no fallback to a smaller step.

4.1 Delay line
--------------

The line bench runs one pass from CLK_IN, driven by the kit's BUFx4, through
the input buffer, pulse generator, coarse and fine line, pass select and
output flop to q_rep, with the codes from an XSPICE digital source. It lays
out every run from a first run at the corner, which also times every unit's
turn and merge nodes in one pass at the greatest code, and each unit
boundary's step is built from those node times. The table below gives its
figures from the sign-off run of 03b922b.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - One pass at code 0 (ps)
     - 97.25
     - 128.62
     - 77.25
     - 140.6 at most
   * - One pass at code 735 (ps)
     - 460.23
     - 623.46
     - 358.62
     - 343.8 at least
   * - Two passes at the greatest codes (ps)
     - 923.2
     - 1252.3
     - 718.8
     - 687.5 at least
   * - Largest fine step (ps)
     - 0.93
     - 1.17
     - 0.79
     - 2.5 at most
   * - Smallest fine step (ps)
     - 0.27
     - 0.43
     - 0.11
     - 0 at least
   * - Smallest unit-boundary step (ps)
     - 0.31
     - 0.43
     - 0.11
     -
   * - Write during a pass, largest excursion (steps)
     - 0.44
     - 0.46
     - 0.62
     - 1 at most
   * - Simulated time (ns)
     - 15.0
     - 18.9
     - 12.5
     -

Every step is positive. The largest steps lie in the first third of a unit,
where the interpolator bows. With ngspice's default charge tolerance every
pass runs at the maximum step through each edge and reads long against a
0.25 ps step, by up to 2.8 ps at tt in the launch bench (development runs),
and every deck of a corner carries the same error (galdutylock design
failures and fixes, 2.38). The unit boundaries built from node times read
0.65 to 2.2 ps below passes timed directly at the same codes, while the
steps agree within 0.3 ps (line bench, 2.46).

The figure below gives the tuning curve, the delay of both passes against
code at 20 % input duty at tt, ss and ff, from the block tables that the
model bench wrote in the clean-clone sign-off run of d4b6bc8. Each row is
timed at every unit boundary within the thick span, the model's sweep
window of 64 codes about the 1.6 and 3.2 GHz half periods, and elsewhere is
taken straight between the timed codes, with the interpolator's bow added
within each unit. The dotted lines mark the two half periods, so that a
corner locks at 3.2 GHz where its curve crosses 156.25 ps (near codes 112,
38 and 202 at tt, ss and ff). The right panel gives pass 2 less pass 1,
which the tables take straight between the three codes run on both paths
(0, the unit boundary nearest the 3.2 GHz half period and 735).

.. figure:: figures/tuning_curve.png
   :width: 100%

   Pass delay against code at 20 % input duty, both passes, at tt, ss and
   ff (schematic, block tables of the model bench, clean-clone sign-off run
   of d4b6bc8, `tools/plot_tuning.py`).

4.2 Phase-domain model
----------------------

The model bench takes the block tables at its corner (pass delay against
code on both paths at 20 % and 80 % duty, the TDC ring times and the
detector's offset through the input buffer's receivers) and runs the
model, which holds the logic's search, tracking, lock, sequencer and TDC
encoder step for step. The table below gives its figures from the sign-off
run of 03b922b.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss
     - ff
     - Limit
   * - Cases that fail to lock, 1.6 to 3.2 GHz, 20 to 80 % duty
     - 0 of 45
     - 0 of 45
     - 0 of 45
     - 0
   * - Lock from reset, worst case (input cycles)
     - 260
     - 260
     - 260
     - 600 at most
   * - Relock from standby at the same frequency (input cycles)
     - 52
     - 52
     - 52
     - 80 at most
   * - Cases that fail to lock, 10 to 90 % duty at 1.6 GHz
     - 0 of 9
     - 0 of 9
     - 0 of 9
     - 0, stretch

Each range case runs twice, with the TDC reading high and low by its worst
decode error, and a case counts as a miss if it sets out-of-range, does not
lock, loses lock after lock, or ends outside 48.5 to 51.5 % duty or 5 ps of
static phase offset. Within a unit the model adds the interpolator's bow to
the straight line between the unit's boundaries, one bow for even and one for
odd units, each timed at every fourth fine code of unit 0 or 1 and taken
straight between. The delay is straight in duty between 20 % and 80 %. The
tables time only the unit boundaries within 64 codes of the passes of the
1.6 and 3.2 GHz half periods, the span that the sweeps reach, and a case
whose launched codes leave that span counts as a miss. The lock time grew
from 140 input cycles (model, clean-clone sign-off run of 7b12899) to 260,
because a search now decides every second
logic cycle on settled periods and lock waits for four tracking reversals
(section 3). The model bench measures its own bypass rows, TDC ring and
detector offsets in its own run folder, 14 table decks a corner, and reads
nothing that another bench or an earlier run wrote. The model has no
noise, metastability or mid-pass writes.

4.3 Closed loop
---------------

The loop bench is the specification's single closed-loop run, at 3.2 GHz and
20 % input duty. It measures its own block tables in its own run folder in
five table decks a corner, or six where the lock deck's races must be
centred again. They are the bypass rows with the unit boundaries within 48
codes of its half period timed, the TDC ring, and a lock deck. The lock
deck runs the whole core at the model's lock codes for four periods in
bypass and four on the corrected clock, which gives each port mode's shift
from the bypass rows, followed by 16 races with the input period stepped,
read at the detector's capture flop, which give the detector's flip point.
The transistor run is the whole core on transistors with the logic in
Icarus through d_cosim, its outputs delayed by the routed logic's
slow-corner clock-to-output of 276 ps (section 4.14). It starts by the
preset-tracking start in tracking before lock at the model's lock codes
with the rise code 8 steps high. The logic reaches lock by four tracking
reversals with the rise code within 16 codes of the fall code and moves the
port to the corrected clock, and the run ends 18.5 input periods after the
port's switch, which hold the window of 16 input cycles. A run that has not
locked by the model's lock time plus five logic cycles and the window reads
locked 0 and fails the lock row. With the routed delay, launch_en reaches
the line after the first input edge of the start, so the first decision
reads no race of its own codes and steps the rise code once the wrong way.
The comparison starts at the first decision that read a race of its own
codes, and the model runs from the codes held there. The model takes each
cycle's passes in that cycle's port mode, bypass before lock and corrected after. The table below gives its
figures from the clean-clone sign-off run of d4b6bc8.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Model's lock codes, fall and rise (model)
     - 112, 112
     - 39, 40
     - 202, 201
     -
   * - Start of the transistor run, fall and rise
     - 112, 118
     - 39, 46
     - 202, 207
     -
   * - Stale decisions before the first read, and the compared start's rise code
     - 1, 119
     - 1, 47
     - 1, 208
     -
   * - Lock declared (ns), logic cycles from the first decision read
     - 18.26, 11
     - 17.03, 10
     - 19.50, 12
     -
   * - Transistor run holds lock through the window
     - 1
     - 1
     - 1
     - 1
   * - Output duty (%)
     - 49.83
     - 50.28
     - 49.99
     - 48.5 to 51.5
   * - Static phase offset, magnitude (ps)
     - 0.02
     - 0.67
     - 0.52
     - 5 at most
   * - Period jitter in lock, peak to peak (ps)
     - 1.50
     - 1.80
     - 0.34
     - 6 at most
   * - Analog power in lock (µW)
     - 534.0
     - 464.5
     - 674.3
     - 1000 at most, tt
   * - Model against transistors on the correction (%)
     - 12.2
     - 14.6
     - 4.2
     - 20 at most
   * - Initial phase error (ps)
     - 3.12
     - 4.99
     - 2.72
     -
   * - Centre of the rise code's dither, transistors and model
     - 111.5, 112.4
     - 40.5, 40.4
     - 199.5, 200.4
     -
   * - Detector flip point in the run, and its gap to the tables' offset (ps)
     - -0.17, 0.35
     - -0.50, 0.46
     - 0.24, 0.22
     - gap 0.5 at most
   * - Simulated time of the transistor run (ns)
     - 24.87
     - 23.65
     - 26.10
     -

step_error_pct is the largest difference between the model's and the
transistors' output phase error along the tracker's correction, over the
initial error, taken from cycle 1 (cycle 0 holds the first launches after
rest) over the cycles in which both runs still step on the same codes. The
loop's bypass passes still read 0.3 to 0.45 ps longer than the lock deck's
at tt, so the model runs about 0.35 ps below the transistors along the
correction (development loop bench runs, galdutylock design failures and
fixes, 2.40).

The figures below give the loop bench's transistor run and the model beside
it at tt, ss and ff, from the clean-clone sign-off run of d4b6bc8. Each
shows the codes of both runs and the phase error of the output replica's
rising edge against the next input edge, positive where the output is late,
for each logic cycle from the first decision read. The shaded cycles are
those that step_error_pct compares, and the dashed line marks the cycle in
which the transistor run declares lock and moves the port to the corrected
clock.

.. figure:: figures/lock_transient_tt.png
   :width: 100%

   Lock transient at tt, 3.2 GHz and 20 % input duty (schematic and model,
   loop bench, clean-clone sign-off run of d4b6bc8, `tools/plot_loop.py`).

.. figure:: figures/lock_transient_ss.png
   :width: 100%

   Lock transient at ss, 3.2 GHz and 20 % input duty (schematic and model,
   loop bench, clean-clone sign-off run of d4b6bc8, `tools/plot_loop.py`).

.. figure:: figures/lock_transient_ff.png
   :width: 100%

   Lock transient at ff, 3.2 GHz and 20 % input duty (schematic and model,
   loop bench, clean-clone sign-off run of d4b6bc8, `tools/plot_loop.py`).

The whole transistor loop through both searches (`make loop_full`, from
presets 4 steps below the model's lock codes, read by no row) was run once
at each corner at the corner's one step, in development runs on 192fc63,
whose circuits are those of this section and whose logic has the same cycle
behaviour, with a 1 ps logic delay. The table below gives
its figures.

.. list-table::
   :header-rows: 1

   * - Figure (full transistor loop)
     - tt
     - ss
     - ff
   * - Presets, fall and rise
     - 108, 108
     - 35, 36
     - 198, 197
   * - Lock declared (ns)
     - 64.23
     - 61.75
     - 66.72
   * - Codes at lock, fall and rise
     - 112, 112
     - 40, 40
     - 201, 201
   * - Lock held to the end of the run
     - 1
     - 1
     - 1
   * - Output duty (%)
     - 49.93
     - 50.81
     - 49.96
   * - Static phase offset, magnitude (ps)
     - 0.29
     - 1.47
     - 0.24
   * - Period jitter in lock, peak to peak (ps)
     - 1.48
     - 1.62
     - 0.74
   * - Analog power in lock (µW)
     - 533.2
     - 465.4
     - 671.2
   * - CPU time, tables and run (minutes)
     - 7.6, 33.3
     - 7.3, 31.3
     - 14.5, 58.6

The searches ended within one code of the tracking lock at every corner,
where the earlier loop at ss ended 8 codes below it and lost lock (design
failure 1.20). The ff run simulated about 77 ns at the 1.25 ps step and
shared the machine with the sign-off run of 192fc63.

4.3.1 Loop at the low end of the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench takes its input frequency and duty from the settings
frequency_ghz and din, within 1.6 to 3.2 GHz and 20 to 80 %, and a
garbled or out-of-range value fails it. The sign-off runs it at 3.2 GHz and
20 %. Its lock deck runs at the bench's own input period and duty, so each
port mode's shift and the detector's flip point hold at that duty, and the
model refuses any other duty for them. `make loop_range` runs the bench at
1.6 GHz and 80 % input duty at tt, ss and ff, each corner in its own run
folder. The table below gives its figures from the development runs of
332cd66, whose bench measured its own tables, started the transistor run
8 steps off and delayed the logic's outputs by 276 ps (schematic, and the
model where marked). The three runs shared the machine with each other.

.. list-table::
   :header-rows: 1

   * - Figure, 1.6 GHz and 80 % input duty
     - tt
     - ss
     - ff
     - Limit
   * - Model's lock codes, fall and rise (model)
     - 428, 428
     - 270, 269
     - 611, 610
     -
   * - Start of the transistor run, fall and rise
     - 428, 436
     - 270, 277
     - 611, 618
     -
   * - Lock declared (ns), logic cycles from the start
     - 41.07, 14
     - 38.59, 13
     - 41.06, 14
     -
   * - Transistor run holds lock through the window
     - 1
     - 1
     - 1
     - 1
   * - Output duty (%)
     - 49.92
     - 50.19
     - 49.93
     - 48.5 to 51.5
   * - Static phase offset, magnitude (ps)
     - 0.43
     - 0.03
     - 0.88
     - 5 at most
   * - Period jitter in lock, peak to peak (ps)
     - 0.90
     - 0.81
     - 0.42
     - 6 at most
   * - Analog power in lock (µW)
     - 308.5
     - 265.1
     - 398.9
     - 1000 at most, tt
   * - Model against transistors on the correction (%)
     - 2.0
     - 1.4
     - 18.7
     - 20 at most
   * - Initial phase error (ps)
     - 5.05
     - 5.03
     - 4.27
     -
   * - Centre of the rise code's dither, transistors and model
     - 426.4, 427.4
     - 268.4, 268.4
     - 608.4, 609.4
     -
   * - Gap between the two centres (codes)
     - 1
     - 0
     - 1
     - 1 at most
   * - Detector flip point in the run, and its gap to the tables' offset (ps)
     - 0.06, 0.35
     - -0.70, 0.05
     - 0.02, 0.69
     - gap 0.5 at most
   * - Logic cycles whose port output is too short to read
     - 0
     - 1
     - 0
     -
   * - Simulated time of the transistor run (ns)
     - 53.93
     - 52.09
     - 53.92
     -
   * - CPU time, tables and transistor run (minutes)
     - 8.3, 16.5
     - 8.0, 15.9
     - 15.3, 29.9
     -

Every run locked and met every row that the loop bench reads. At 1.6 GHz
the logic's outputs reach the line well before the next input edge, so no
decision was stale. At ff the detector's flip point in the run lay 0.69 ps
from the lock deck's, over the 0.5 ps that the plan allows, and the
agreement, 18.7 %, lies close to its 20 % (range_agreement_row in
`signoff/pending`). At
ss the port's switch to the corrected clock dropped one output period.
CLK_OUT followed the input's falling edge in bypass and stayed low through
the corrected clock's next rising edge, while the output replica, which
the comparison reads, lost no edge (galdutylock design failures and fixes,
2.54). No row reads a dropped period (port_switch_period in
`signoff/pending`). In the earlier runs of 9b76754, with the model bench's
sweep window in the tables and a 1 ps logic delay, the agreement read 2.2,
1.4 and 14.0 % at tt, ss and ff.

With the lock deck at the bench's own duty and before the other changes of
d4b6bc8, the sign-off point, 3.2 GHz and 20 %, gave the same duty, offset,
jitter and agreement as the sign-off run of 26f640d at every corner, 49.88,
50.52 and 50.01 %, 0.17, 1.32 and 0.47 ps, 1.48, 1.74 and 0.75 ps, and
13.4, 13.4 and 4.6 % at tt, ss and ff, with lock code gaps of 1, 0 and 1
(loop bench development runs at tt on 9b76754, at ss on 460c624, whose
benches are those of 9b76754, and at ff on eec58b7, schematic).

One run away from both ends, at 2.4 GHz and 50 % input duty at ss, locked
with 49.56 % duty, 1.09 ps offset, 1.73 ps jitter and 364.4 µW, and the
model followed the transistors within 3.8 % with a lock code gap of 0, in
11.3 and 12.7 CPU-minutes for the tables and the transistor run (loop bench
development run of 9b76754, schematic and model). At that duty the input's
falling edge slows the relaunch by about 4.3 ps against the rows, which
only the lock deck holds (galdutylock design failures and fixes, 2.55).

4.3.2 Loop figures at half the time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench runs every deck of a corner at one maximum step, 2.5 ps at
tt and ss and 1.25 ps at ff, which is 125 and 250 steps an input cycle at
3.2 GHz. `make loop_half_step` runs the whole bench, its tables, the
transistor run and the model, at half that step. The table below gives
each loop figure at both steps and its shift, from development runs of
30484bd at each step (schematic, and the model where marked). That bench
started the transistor run 8 steps off and delayed the logic's outputs by
276 ps, where the sign-off's now starts 6 steps off with 279.8 ps, on the
same circuits and logic.

.. list-table::
   :header-rows: 1

   * - Figure, full step and half step, shift
     - tt, 2.5 and 1.25 ps
     - ss, 2.5 and 1.25 ps
     - ff, 1.25 and 0.625 ps
   * - Model's lock codes, fall and rise (model)
     - 112, 112 and 113, 114
     - 39, 40 and 40, 40
     - 202, 201 and 203, 202
   * - Output duty (%)
     - 49.83 and 49.62, -0.21
     - 50.28 and 50.33, +0.04
     - 49.99 and 49.90, -0.09
   * - Static phase offset, magnitude (ps)
     - 0.04 and 0.07, +0.03
     - 0.68 and 0.63, -0.05
     - 0.53 and 0.66, +0.14
   * - Period jitter in lock, peak to peak (ps)
     - 1.38 and 1.31, -0.07
     - 1.75 and 1.84, +0.08
     - 0.38 and 0.39, +0.01
   * - Analog power in lock (µW)
     - 534.0 and 529.3, -4.7
     - 464.5 and 464.1, -0.4
     - 674.5 and 673.1, -1.4
   * - Model against transistors on the correction (%)
     - 10.1 and 16.6, +6.4
     - 13.6 and 13.2, -0.3
     - 3.8 and 2.8, -1.0
   * - CPU time, tables and transistor run (minutes)
     - 6.9, 9.2 and 10.2, 14.9
     - 6.7, 8.1 and 9.9, 13.5
     - 10.8, 18.3 and 17.4, 28.9

Every figure but the agreement at tt moves by less than a fifth of its
margin. The jitter row is read at 125 steps a cycle at tt and ss, under the
200 that jitter calls for, and carries the shift at half the step, 0.07 ps
at tt and 0.08 ps at ss, as its error. At ff the full step already gives
250 steps a cycle. At half the step the model's lock codes move up by one
code at every corner, since the passes read shorter, and at tt the
agreement rises to 16.6 %, within its 20 %. The six runs shared the
machine with each other and with development runs of the flow and loop
benches, so their CPU times read high.

4.4 Phase detector
------------------

The bbpd bench sweeps the skew of qrx against ck_ref in both edge orders at
20 % and 80 % duty and judges each decision on the skew at the detector's
own pins. The table below gives its figures, from runs on the detector of
e5a91de.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Wrong decisions at 1 ps or more, all cases
     - 0
     - 0
     - 0
   * - Smallest skew read right in every case (ps)
     - 0.10
     - 0.32
     - 0.06
   * - Detector offset (ps)
     - 0.05
     - 0.055
     - 0.01
   * - Retiming instant after the ck_ref edge (ps)
     - 151
     - 221
     - 112
   * - Power at 20 % and 80 % duty (µW)
     - 16.5, 16.0
     - 15.7, 15.2
     - 18.7, 18.2
   * - Skew cases
     - 104
     - 104
     - 104

The bench runs clk_logic at half the input rate, so the power overstates the
retiming's share. A q_rep late by 60 ps or more at 20 % duty is never high
together with ck_ref, nothing is captured and pd_early keeps the previous
decision (scratch run at tt). The searches approach from short passes, so the
loop does not meet this case, and it stays open. The detector's offset at the
IP's pins, through the receivers, is 0.7 ps at tt, 0.2 ps at ss and 1.1 ps at
ff with the q_rep receiver of 31ca984 (block tables of the model bench,
scratch runs).

4.5 TDC
-------

The tdc bench arms the TDC once at each input period from 1.6 to 3.2 GHz,
with a point just past each wrap hazard of every lap, and runs the logic's
own encoder in Icarus on the samples and pass counts. The table below gives
its figures on the TDC one-shot of 31ca984, with the window counted at 32 codes
a unit (development runs).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Periods decoded, invalid
     - 22, 0
     - 17, 0
     - 22, 0
   * - Forward unit (ps)
     - 7.91
     - 10.76
     - 6.18
   * - Worst decode error, raw (units)
     - 6.89
     - 7.51
     - 6.68
   * - Worst decode error, offset removed (units)
     - 1.174
     - 1.185
     - 1.169
   * - Window needed, error plus one unit (codes)
     - 41.54
     - 41.63
     - 41.50
   * - CPU time (minutes)
     - 17.8
     - 12.7
     - 17.8

The held-code window is 42 codes. The constant offset is taken up by the
insertion register.

4.6 Divider
-----------

The div4 bench stops ck_ref for 50 ns, held low and then held high, and
restarts it (finding R9). The table below gives its figures on the divider
of the first loop, which has not changed, from the deck of this revision at
its 1 ps step (schematic, development runs of the div4 bench at each
corner on the circuits of this sheet).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Ratio exactly 4 before and after both gaps
     - 1
     - 1
     - 1
   * - Shortest clk_logic phase over the run (ps)
     - 618.1
     - 614.5
     - 620.4
   * - ck_ref rising to clk_logic edge, latest (ps)
     - 29.9
     - 41.8
     - 22.8
   * - ck_ref rising to clk_logic edge, earliest (ps)
     - 23.3
     - 31.8
     - 18.5
   * - Input gap (ns)
     - 50.0
     - 50.0
     - 50.0
   * - CPU time (minutes)
     - 0.95
     - 0.89
     - 0.89

With ngspice's default current and voltage tolerances the run at ff did not
end within 15 minutes. While ck_ref is held, Newton does not settle the
divider's nearly floating dynamic nodes, so the step fell to 0.25 ps at 16
iterations a point (galdutylock design failures and fixes, 2.52). The deck
now uses the launch bench's tolerances (abstol 1e-10 A, vntol 1e-5 V). They
keep the 1 ps step at 2.2 iterations a point and move the tt figures by at
most 0.01 ps. During the gap held low at ff, the low-case divider's
first_charge node sits at 0.669 V rather than 0.735 V, since its precharge
device and keeper3 conduct together while first_state is high. This static
current while ck_ref is held low has not been examined further.

4.7 Launch path and output stage
--------------------------------

The launch bench runs the input buffer, pulse generator and output flop as a
loop around a stand-in delay of three slow stages, timed from the corner's
delays. The table below gives its figures on the pass path of b26fb30, before
the q_rep receiver change of 31ca984, which moves the receiver skew.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - CLK_IN to pulse, q_rep falling to pulse (ps)
     - 17.02, 16.93
     - 22.38, 22.84
     - 13.72, 13.35
   * - Launch and relaunch mismatch at 20 % duty (ps)
     - 0.09
     - 0.47
     - 0.37
   * - Pulse width (ps)
     - 29.4
     - 42.2
     - 22.2
   * - evt to q_rep, falling and rising (ps)
     - 27.8, 28.8
     - 34.2, 39.0
     - 21.4, 22.8
   * - CLK_OUT edge, 10 to 90 % (ps)
     - 9.5
     - 15.9
     - 6.1
   * - ck_ref and qrx receiver skew (ps)
     - 0.83
     - 1.01
     - 0.74
   * - Bypass high time less CLK_IN high time (ps)
     - 1.68
     - 0.12
     - 0.38

The bypass path of b26fb30 lengthened the high time, so at 80 % duty it
shortened the input's shorter phase. The bypass path now takes the input's
RC average and lengthens whichever phase is shorter (design review case S4),
and the glitch bench judges it (section 4.10).

4.8 Line quick check
--------------------

The line_quick bench drives the coarse line, interpolator and pass select from
a pulse source with 200 ps slots for the fine codes. The table below gives its
figures on the pass path of b26fb30.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Line at code 0 and at the greatest code (ps)
     - 50.66, 410.90
     - 66.26, 559.63
     - 41.18, 321.78
   * - Unit, mean over 23 units (ps)
     - 15.66
     - 21.45
     - 12.20
   * - Largest and smallest fine step (ps)
     - 0.600, 0.191
     - 0.851, 0.131
     - 0.456, 0.136

4.9 Logic bench
---------------

The logic bench runs the RTL of the control logic in Icarus through cocotb
and closes its loops around the phase-domain model on the tt block tables
kept in `tests/cases/`. On every rising edge of clk_logic the bench decodes
the line bits that the logic writes back to codes, and the model gives
pd_early from the output phase error of those codes, the TDC samples and
pass counts of the input period, and byp_ack one logic cycle after byp_req.
Every case checks on both clock edges that no output of dcc_logic holds an
unknown or floating bit. A failed check is counted and the case goes on,
and every case is bounded by a count of logic cycles. The table below gives
the cases of a development run of the logic bench on commit b4b01ab (model),
with lock and relock times in input cycles.

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
     - Result
   * - reset
     - Reset values on every edge, asynchronous reset in lock
     - Pass, lock in 228
   * - cold_1g6, cold_2g4, cold_3g2
     - Lock from reset at 1.6, 2.4 and 3.2 GHz at the model's codes, duty and phase within the limits
     - Pass, lock in 220, 228 and 220 at the model's codes
   * - duty_20, duty_80
     - Lock at 20 % (3.2 GHz) and 80 % (1.6 GHz) input duty
     - Pass, duty 49.29 % and 49.96 %
   * - too_fast, too_fast_seed, too_slow
     - An input faster than two passes at code 0, one whose TDC seed lies more than 42 codes below code 0, and one slower than two passes at the greatest code set out-of-range and keep the port in bypass
     - Pass, out-of-range after 16, 14 and 32 logic cycles
   * - standby_relock
     - Bypass before the launches stop, codes held, relock within 80 input cycles with no search
     - Pass, relock in 56
   * - frequency_change
     - Standby at 1.6 GHz, exit at 3.2 GHz, a reseed and no lock at half rate
     - Pass, reseeded and locked at 112 and 113
   * - phase_jump
     - A lasting step of the input period of 12 ps drops lock, and the loop relocks
     - Pass, lock dropped after 8 logic cycles, relock in 244
   * - input_loss
     - clk_logic stops for 50 ns and the logic stays locked or relocks, never out of range
     - Pass, stays locked
   * - reset_mid_search
     - Reset during the duty search restarts from the TDC
     - Pass, lock in 228
   * - registers
     - Every register written and read back, and each shown to act, the preset-tracking start among them
     - Pass
   * - first_period_bias
     - The first period after each paused write runs 1.47 ps fast, and the searches end and lock within one code of the unbiased case
     - Pass, searches end at 112 and 114 as without the bias
   * - tracking_frequency_change
     - A change from 3.2 to 1.6 GHz during tracking before lock reruns the TDC
     - Pass, reseeded 18 logic cycles after the change, lock at 428 and 428
   * - standby_held_window, standby_held_window_end
     - A standby exit at another frequency whose seed lies inside the held-code window, reseeded before lock, and one that pushes the rise code to code 0
     - Pass, locked at 195 and 194, and out-of-range after two TDC runs
   * - standby_before_lock
     - Standby requested in each of the seven states before lock, and three requests that drop during the wait
     - Pass, standby 6 logic cycles after each request, lock after each exit
   * - tdc_two_edges
     - Two leading edges one sample apart in the TDC ring read as one
     - Pass, seed as for the gapless ring
   * - seed_below_zero
     - A seed just below code 0 clamps at 0 and locks, and one 43 codes below sets out-of-range
     - Pass, lock in 348 at logic cycle 87, as the model
   * - standby_after_switch
     - Standby requested with the port's acknowledge still high from the switch to the corrected clock, three logic cycles slow
     - Pass, launches stopped with byp_ack returned, 6 logic cycles after the request

The bench reported 0 failed checks in 23 cases and took 5.6 CPU-seconds. The
plant's detector takes the phase error against the nearest input edge,
where the model's takes it unwrapped, so that a half-rate lock is visible.
In input_loss the plant holds its inputs through the gap and adds one early
decision after it, so the case shows the logic held in lock and does not
exercise a relock. standby_held_window_end runs its inputs at 205 and 185 ps,
outside the specification's range, since only there do the tt tables lock
near code 0. The planted fault in `tests/faults/` compares the held-code
window in 32nds of a code, and the bench catches it (6 failed checks in
standby_relock, standby_held_window and standby_held_window_end, development
run, and 6 failed checks in the planted-fault stage of the clean-clone
sign-off runs of 596603d and 26f640d).

4.10 Output phases at switch-over
---------------------------------

The glitch bench holds the input buffer, pulse generator, a short line of
nine coarse units and four interpolator pairs built from the lines' own
cells, the output flop with the port's 20 fF, and the divider, with CLK_IN
from the kit's BUFx4 at 3.2 GHz and the input duty din, running at that duty
from time zero with the bypass path's RC average started at its level. The
logic's mode bits come through 10 ps dac bridges and the kit x1 driver's
resistance, and a small digital stand-in for the logic passes byp_ack
through two flops on the real clk_logic. At a standby request it clears its
acknowledge synchroniser, as the logic does, and drops launch_en only once
byp_ack has returned. A first short run times the short line at the corner.
One run for each duty then starts in bypass with the flop toggling at the
shortest code, pauses the launches and writes the fill code, the largest
code whose two passes end before the next input edge, switches to the
corrected clock, loses its input for three periods, switches to bypass and
back to the corrected clock, and requests standby one period after that
switch ends. Each figure is the shortest CLK_OUT high or low time around its
event over the least allowed, which is 40 % of the period, or the input's
shorter phase where byp_en is high at any instant of that output phase. The
switch-over figure takes in both bypass spans with the flop toggling. The
table below gives the figures of the sign-off run of 03b922b.

.. list-table::
   :header-rows: 1

   * - Corner and input duty
     - Switch-over
     - Loss of input
     - Standby entry
   * - tt, 20 %
     - 1.022
     - 1.225
     - 1.025
   * - tt, 80 %
     - 1.029
     - 1.224
     - 1.028
   * - ss, 20 %
     - 1.035
     - 1.215
     - 1.036
   * - ss, 80 %
     - 1.044
     - 1.216
     - 1.044
   * - ff, 20 %
     - 1.015
     - 1.236
     - 1.016
   * - ff, 80 %
     - 1.025
     - 1.236
     - 1.024

Every ratio is at least 1, the limit. The bypass path's second stage takes a
0.5 ns RC average of CLK_IN, which switches in pull-up legs at low duty and
pull-down legs at high duty, so the input's shorter phase is lengthened at
both duties. The port and replica stages gate the toggle flop's state off
the bypass leg (galdutylock design failures and fixes, 1.23). The table
below gives the lengthening at CLK_OUT in the same runs, with the flop
toggling at the shortest code and at the fill code, and stopped after
standby.

.. list-table::
   :header-rows: 1

   * - Lengthening of the shorter phase (ps)
     - tt
     - ss
     - ff
   * - 20 % duty, flop toggling at the shortest code
     - 1.52
     - 2.62
     - 1.08
   * - 20 % duty, flop toggling at the fill code
     - 1.67
     - 2.57
     - 1.07
   * - 20 % duty, flop stopped
     - 1.55
     - 2.55
     - 1.01
   * - 80 % duty, flop toggling at the shortest code
     - 1.72
     - 2.40
     - 1.53
   * - 80 % duty, flop toggling at the fill code
     - 1.76
     - 2.47
     - 1.53
   * - 80 % duty, flop stopped
     - 1.76
     - 2.45
     - 1.57

The flop's state moves the lengthening by at most 0.13 ps. The planned
window of 1 to 2 ps holds at tt and ff but not at ss, since the skew scales
with the corner's delay, and this is listed in `signoff/pending`. The bench
fails a run whose average moves by more than 20 mV in a read bypass window
where that would change its verdict. The planted fault takes the average
one inversion early, so the skew lengthens the longer phase, and the bench
reads a switch-over ratio of 0.957 at tt and 20 % duty, in a development
run on a patched copy of 192fc63's tree and in the planted-fault stages of
the clean-clone sign-off runs of 596603d and 26f640d.

4.11 Duty under mismatch
------------------------

The mismatch bench draws a threshold offset of 15 mV sigma for every
transistor of the input buffer, pulse generator, coarse and fine line, pass
select and output flop (1,812 transistors) from each of 20 fixed seeds, and
sets it as the BSIM-CMG instance parameter delvtrand in a flattened netlist.
The nominal circuit is timed at two codes either side of its crossing at
3.2 GHz and 20 % input duty, which gives the slopes of both passes against
code. Each sample then runs one unread lead period and one read period at
the nominal code, and its own crossing, the fall code at which two passes
fill the period, comes from its own two passes and the nominal slopes. A
crossing more than 6 codes from the nominal one is rerun at its own code, at
most twice. The sample takes the whole code nearest its crossing, as the
duty search ends within a step, and its duty is pass 1 at that code over the
period, since in lock the rise code puts the output's rising edge on the
next input edge. The table below gives the figures of the sign-off run of
03b922b. The figures move by up to 0.2 % with any edit of the blocks, since
the draws follow the netlist's order.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Lowest and highest duty (%)
     - 49.31, 49.78
     - 49.78, 50.44
     - 49.54, 49.89
     - 47.5 to 52.5
   * - Mean and sigma (%)
     - 49.51, 0.13
     - 50.13, 0.18
     - 49.73, 0.10
     -
   * - Calibrated fall codes
     - 108 to 112
     - 36 to 42
     - 196 to 204
     -
   * - Samples, and reruns at their own code
     - 20, 1
     - 20, 0
     - 20, 0
     - 20 at least
   * - Simulated time (ns)
     - 18.4
     - 18.4
     - 17.2
     -

The sigma of 0.10 to 0.18 % lies under the plan's 0.25 %. The bench takes
the duty search's ideal end point and has no detector, so its nominal duty
differs from the loop bench's. Every sample reads its period after an unread
lead period, because the first period after a start from a saved state runs
pass 2 about 6 ps slow at ss (galdutylock design failures and fixes, 2.44).

4.12 Margins with doubled wire loads
------------------------------------

Nothing analog is drawn on ASAP7, so the design has no layout and no layout
fault, and the study below stands in for layout. `make wire_loads` runs the
line, glitch, mismatch, model and loop benches at tt, ss and ff, first with
the coarse line's wire loads doubled (a copy of its netlist with 2·cwire on
each of its 118 local nets), then with every wire load doubled (cwire of
0.3 fF on every local net). All 30 runs had the circuits of the sign-off run
named in section 4, unchanged since commit b5eda55, with the benches of
commits 59abcc1 to 4d9fdde. The table below
gives each row's margin inside its limit, in the row's unit, at 0.15 fF
and with each doubling, the coarse line first. The 0.15 fF column is the
sign-off run of 03b922b, and the doubled columns are the study's development
runs. A negative margin is a missed row, and "no figure" is a run that gave
none. `python3 tools/wire_load_study.py table` prints the table from those
figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Limit
     - 0.15 fF
     - Coarse line at 0.3 fF
     - Every net at 0.3 fF
   * - lock_tt
     - tt
     - at least 1
     - 0
     - 0
     - 0
   * - lock
     - ff
     - at least 1
     - 0
     - 0
     - 0
   * - lock
     - ss
     - at least 1
     - 0
     - 0
     - no figure
   * - lock
     - tt
     - at least 1
     - 0
     - 0
     - 0
   * - duty
     - ff
     - 48.5 to 51.5 %
     - 1.492
     - 1.37
     - 1.481
   * - duty
     - ss
     - 48.5 to 51.5 %
     - 0.9793
     - 1.039
     - no figure
   * - duty
     - tt
     - 48.5 to 51.5 %
     - 1.382
     - 1.405
     - 0.9361
   * - phase_offset
     - ff
     - at most 5 ps
     - 4.526
     - 4.84
     - 4.505
   * - phase_offset
     - ss
     - at most 5 ps
     - 3.679
     - 4.315
     - no figure
   * - phase_offset
     - tt
     - at most 5 ps
     - 4.831
     - 4.462
     - 3.974
   * - period_jitter
     - ff
     - at most 6 ps
     - 5.253
     - 4.766
     - 5.01
   * - period_jitter
     - ss
     - at most 6 ps
     - 4.261
     - 3.974
     - no figure
   * - period_jitter
     - tt
     - at most 6 ps
     - 4.523
     - 5.002
     - 4.618
   * - power
     - tt
     - at most 1000 uW
     - 466.1
     - 448.9
     - 398.8
   * - half_period_min
     - ff
     - at most 140.6 ps
     - 63.35
     - 61.3
     - 56.1
   * - half_period_min
     - ss
     - at most 140.6 ps
     - 11.98
     - 7.299
     - -6.64
   * - half_period_min
     - tt
     - at most 140.6 ps
     - 43.35
     - 40.23
     - 31.77
   * - half_period_max
     - ff
     - at least 343.8 ps
     - 14.82
     - 50.71
     - 56.11
   * - half_period_max
     - ss
     - at least 343.8 ps
     - 279.7
     - 388.2
     - 402.8
   * - half_period_max
     - tt
     - at least 343.8 ps
     - 116.4
     - 179.3
     - 188.3
   * - rise_delay_max
     - ff
     - at least 687.5 ps
     - 31.25
     - 103
     - 114.5
   * - rise_delay_max
     - ss
     - at least 687.5 ps
     - 564.8
     - 781.9
     - 813.3
   * - rise_delay_max
     - tt
     - at least 687.5 ps
     - 235.7
     - 361.5
     - 380.5
   * - fine_step
     - ff
     - at most 2.5 ps
     - 1.71
     - 1.694
     - 1.624
   * - fine_step
     - ss
     - at most 2.5 ps
     - 1.329
     - 1.025
     - -0.2271
   * - fine_step
     - tt
     - at most 2.5 ps
     - 1.567
     - 1.449
     - 1.284
   * - monotonic
     - ff
     - at least 0 ps
     - 0.1073
     - 0.221
     - 0.1228
   * - monotonic
     - ss
     - at least 0 ps
     - 0.4253
     - -0.02725
     - -0.21
   * - monotonic
     - tt
     - at least 0 ps
     - 0.2696
     - 0.1824
     - 0.3334
   * - duty_mismatch_low
     - ff
     - at least 47.5 %
     - 2.035
     - 2.009
     - 1.89
   * - duty_mismatch_low
     - ss
     - at least 47.5 %
     - 2.282
     - 2.277
     - 3.49
   * - duty_mismatch_low
     - tt
     - at least 47.5 %
     - 1.812
     - 1.743
     - 1.599
   * - duty_mismatch_high
     - ff
     - at most 52.5 %
     - 2.606
     - 2.573
     - 2.677
   * - duty_mismatch_high
     - ss
     - at most 52.5 %
     - 2.06
     - 2.013
     - 0.5542
   * - duty_mismatch_high
     - tt
     - at most 52.5 %
     - 2.715
     - 2.662
     - 2.752
   * - mismatch_samples
     - ff
     - at least 20
     - 0
     - 0
     - 0
   * - mismatch_samples
     - ss
     - at least 20
     - 0
     - 0
     - 0
   * - mismatch_samples
     - tt
     - at least 20
     - 0
     - 0
     - 0
   * - runt_bypass
     - ff din=0.2
     - at least 1
     - 0.01465
     - 0.01453
     - 0.01381
   * - runt_bypass
     - ff din=0.8
     - at least 1
     - 0.02471
     - 0.02479
     - 0.02604
   * - runt_bypass
     - ss din=0.2
     - at least 1
     - 0.03527
     - 0.03529
     - no figure
   * - runt_bypass
     - ss din=0.8
     - at least 1
     - 0.04426
     - 0.04413
     - no figure
   * - runt_bypass
     - tt din=0.2
     - at least 1
     - 0.02199
     - 0.02125
     - 0.02171
   * - runt_bypass
     - tt din=0.8
     - at least 1
     - 0.02881
     - 0.02893
     - 0.03283
   * - runt_loss
     - ff din=0.2
     - at least 1
     - 0.2359
     - 0.2428
     - 0.2223
   * - runt_loss
     - ff din=0.8
     - at least 1
     - 0.236
     - 0.2425
     - 0.2223
   * - runt_loss
     - ss din=0.2
     - at least 1
     - 0.215
     - 0.2257
     - no figure
   * - runt_loss
     - ss din=0.8
     - at least 1
     - 0.2156
     - 0.2254
     - no figure
   * - runt_loss
     - tt din=0.2
     - at least 1
     - 0.2247
     - 0.2367
     - 0.2173
   * - runt_loss
     - tt din=0.8
     - at least 1
     - 0.2241
     - 0.2364
     - 0.2181
   * - runt_standby
     - ff din=0.2
     - at least 1
     - 0.01636
     - 0.01627
     - 0.01533
   * - runt_standby
     - ff din=0.8
     - at least 1
     - 0.02405
     - 0.02408
     - 0.02585
   * - runt_standby
     - ss din=0.2
     - at least 1
     - 0.03639
     - 0.03642
     - no figure
   * - runt_standby
     - ss din=0.8
     - at least 1
     - 0.04378
     - 0.04366
     - no figure
   * - runt_standby
     - tt din=0.2
     - at least 1
     - 0.02531
     - 0.02396
     - 0.0226
   * - runt_standby
     - tt din=0.8
     - at least 1
     - 0.02801
     - 0.02813
     - 0.03266
   * - lock_range
     - ff
     - at most 0
     - 0
     - 0
     - 0
   * - lock_range
     - ss
     - at most 0
     - 0
     - 0
     - -13
   * - lock_range
     - tt
     - at most 0
     - 0
     - 0
     - 0
   * - lock_range_cases
     - ff
     - at least 35
     - 10
     - 10
     - 10
   * - lock_range_cases
     - ss
     - at least 35
     - 10
     - 10
     - 10
   * - lock_range_cases
     - tt
     - at least 35
     - 10
     - 10
     - 10
   * - lock_time
     - ff
     - at most 600 cycles
     - 340
     - 340
     - 340
   * - lock_time
     - ss
     - at most 600 cycles
     - 340
     - 348
     - 340
   * - lock_time
     - tt
     - at most 600 cycles
     - 340
     - 348
     - 340
   * - relock_time
     - ff
     - at most 80 cycles
     - 28
     - 28
     - 28
   * - relock_time
     - ss
     - at most 80 cycles
     - 28
     - 28
     - 28
   * - relock_time
     - tt
     - at most 80 cycles
     - 28
     - 28
     - 28
   * - model_agreement
     - ff
     - at most 20 %
     - 15.42
     - 16.9
     - 1.735
   * - model_agreement
     - ss
     - at most 20 %
     - 6.614
     - 6.937
     - no figure
   * - model_agreement
     - tt
     - at most 20 %
     - 6.648
     - 10.6
     - 10.86
   * - wide_duty
     - ff
     - at most 0
     - 0
     - 0
     - 0
   * - wide_duty
     - ss
     - at most 0
     - 0
     - 0
     - 0
   * - wide_duty
     - tt
     - at most 0
     - 0
     - 0
     - 0
   * - write_disturbance
     - ff
     - at most 1
     - 0.3755
     - 0.5499
     - 0.295
   * - write_disturbance
     - ss
     - at most 1
     - 0.535
     - 0.7666
     - 0.2695
   * - write_disturbance
     - tt
     - at most 1
     - 0.5639
     - 0.4677
     - 0.2912
   * - lock_range_typical
     - tt
     - at most 0
     - 0
     - 0
     - 0
   * - runt_bypass_typical
     - tt din=0.2
     - at least 1
     - 0.02199
     - 0.02125
     - 0.02171

With the coarse line's loads doubled, every row holds at tt and ff. At ss
the smallest fine step reads -0.027 ps in the line bench's first read
period, which has not settled from the start at zero, against 0.085 ps at
the unit boundary. The loop bench locks there with a duty of 49.54 %, an
offset of 0.69 ps and a jitter of 2.03 ps. Its lock deck's first 16 races,
spanned for 0.15 fF about the skew that the bypass rows predict at the lock
codes, all read late, over skews of 0.22 to 7.49 ps, so a second lock deck
ran its races centred on the skews that the first one read, as the bench
does wherever fewer than two races read either way. The block tables at ss
also met a 5 ps runt on evt ahead of a pass's launch, which the toggle flop
ignored (galdutylock design failures and fixes, section 1.26).

With every wire load doubled, tt and ff hold every row. The loop bench locks
at tt with a duty of 50.56 %, an offset of 1.03 ps and a jitter of 1.38 ps,
after a centred second lock deck, and at ff with 49.98 %, 0.50 ps and
0.99 ps. At ss the pass at code 0 takes 147.2 ps against 140.6 ps allowed,
the largest fine step is 2.73 ps and the smallest -0.21 ps, 13 of the model
bench's 45 lock-range cases fail to lock, the glitch bench gives no figure
because two passes at its shortest code no longer fit a 3.2 GHz period, and
the loop bench's lock deck finds no q_rep falling edge in its first bypass
period, so it gives no figure either. The mismatch bench holds at every
corner, with duties of 50.99 to 51.95 % at ss. These misses are not mended,
and each is listed in `signoff/pending` (wire_load_study).

4.13 Random jitter
------------------

The noise bench estimates the random jitter that the pass path adds to
CLK_OUT at 3.2 GHz and 20 % input duty. ngspice's devices are silent in a
transient and it has no periodic noise analysis, so the figure is an
estimate from .noise analyses at frozen crossing biases, weighed by
charge-kick sensitivities, and no transient figure of this sheet is a random
jitter. A short run at codes 0 and 224 gives the straight-line timing of
both paths and from it the lock codes. At those codes pass 2 takes half the
period, and pass 1 ends the period about 10 ps before q_rep's rising edge
would meet the next input edge. A run of one period at those codes finds
every stage's leading-edge crossing of half supply in both passes, with its
slew and the voltages of the whole chain at that instant. A .noise analysis
for each kind of stage, with every node held at the crossing bias through a
100 H inductor, gives the noise voltage at the crossing node from every
device. The voltage is integrated from 1 MHz, below which the loop's
tracking follows the phase, to 1 THz, above every node's pole, since an edge
samples its node's whole white noise once a period. That voltage over the
node's slew is the stage's timing noise. A run of 13 periods then carries 21
charge kicks of 75 aC to 2.25 fC, one in each pass of a period. The shift of
the q_rep edge over the kicked node's own shift weighs each kind of stage
onto the output. The weighted noises add in power, over both passes for
CLK_OUT's rising edge and over pass 1 for its falling edge. The chain holds
the port in bypass, so the edges are read on q_rep, whose replica stage is
the port stage's copy.

The table below gives the noise bench's figures at each corner on the
schematic, from development runs of the bench on the circuits of this sheet
(build/work/noise/final_tt, final_ss and final_ff). The clean-clone
sign-off run of 26f640d gave the same jitter figures in 3.0, 2.9 and 5.1
CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Random jitter on CLK_OUT's rising edge, rms
     - 0.462 ps
     - 0.713 ps
     - 0.263 ps
     - 1.2 ps at most (stretch)
   * - Same on the falling edge, pass 1 alone
     - 0.341 ps
     - 0.471 ps
     - 0.187 ps
     -
   * - Rising edge, band to 1.6 GHz only
     - 0.174 ps
     - 0.309 ps
     - 0.093 ps
     -
   * - Input buffer, pulse generator
     - 0.106, 0.127 ps
     - 0.195, 0.223 ps
     - 0.059, 0.083 ps
     -
   * - Coarse line, fine line
     - 0.390, 0.113 ps
     - 0.542, 0.250 ps
     - 0.208, 0.093 ps
     -
   * - Output flop, pass select
     - 0.146, 0.006 ps
     - 0.251, 0.048 ps
     - 0.083, 0.0002 ps
     -
   * - Lock codes, fall and rise
     - 98, 116
     - 20, 38
     - 186, 203
     -
   * - Passes 1 and 2
     - 145.8, 160.0 ps
     - 143.2, 153.3 ps
     - 150.9, 158.0 ps
     -
   * - Stages, .noise runs, kicks
     - 74, 24, 21
     - 59, 24, 21
     - 89, 24, 21
     -
   * - Weight at twice the charge over the weight
     - 1.13
     - 1.05
     - 1.08
     - 1.25 at most, or the bench fails
   * - CPU
     - 2.99 min
     - 2.69 min
     - 4.79 min
     - 3 min (twice at ff)

The coarse line gives most of the jitter at every corner. It comes through
its merge chains, whose 46 nm NAND stages cross at 0.03 to 0.05 V/ps, and
through its ends ca and cb, which drive the 64 interpolator inputs at 0.015
V/ps. The slow corner gives the largest figure, since its hot devices
roughly double the nodes' noise voltages and its edges are slower, though
its lock codes cross fewer units. The figure below, drawn by `make
noise_plot`, shows each source at each corner.

.. figure:: figures/jitter_by_source.png
   :width: 100%

   Random jitter by source at tt, ss and ff, an estimate (schematic, noise
   bench in the clean-clone sign-off run of 26f640d, `tools/plot_noise.py`).

The estimate leaves out flicker noise below 1 MHz, supply and substrate
noise, the noise of the logic's code writes, and the loop's own dither,
which the loop bench gives as deterministic period jitter (section 4.3).
Each crossing's noise is the frozen-bias noise of that instant, read at one
point of a cyclostationary source, and the stages' noises are taken as
uncorrelated. Stages of one kind share one analysis, and the output stage's
rising and falling crossings share one. The weights of stages on the
pulse's path read from 0.75 to 1.45 where 1 is expected, because a kick's
shift of about 1 ps is read against about 0.15 ps of spread from the deck's
time points and the memory of the period before. At twice the charge the
forward stage's weight moves by 5 to 13 %. The band to half the clock
frequency gives less than half of the figure, since most of a node's white
noise lies above it. The lock codes come from a straight line through codes
0 and 224, not from the loop's own lock, and at ss the two passes end 16 ps
short of the period.

4.14 Logic through the stock flow
---------------------------------

The flow bench runs the kit's stock OpenROAD flow scripts on `rtl/` for
ASAP7 at 1.25 ns (800 MHz), with synthesis at the slow corner, the
super-low-threshold cells, placement, clock tree, global and detailed
routing on two threads, and the final report. It then times the routed
design in one openroad session for each library corner, slow and fast, with
only that corner's Liberty read and a 5 % derate (early 0.95, late 1.05),
and parses every figure from the flow's own reports and logs (`flow/`,
`galdutylock/flow_bench.py`). The flow's make lvs fails as installed and is
not run. The detector retimes pd_early on clk_logic's falling edge, so the
logic makes every next state that pd_early steers for both of its values
from registered state and lets pd_early select between the two only at the
flops (galdutylock design failures and fixes, 3.9 and 3.10). The table
below gives the bench's figures in the clean-clone sign-off run of d4b6bc8.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - Worst setup slack
     - 0.049 ns
     - 0.210 ns
     - 0 at least
   * - Worst hold slack
     - 0.042 ns
     - 0.025 ns
     - 0 at least
   * - Clock period
     - 1.25 ns
     - 1.25 ns
     - 1.25 ns at most
   * - Derate
     - 5 %
     - 5 %
     - 5 % at least
   * - Violations left by the detailed router
     - 0
     -
     - 0
   * - Worst clock-to-output, clk_logic to a code or mode output
     - 0.280 ns
     -
     -
   * - CPU time, every step
     - 11.8 min
     -
     - 12 min planned

The logic synthesises to 8,086 cells and 958 µm². The worst clock-to-output
is set by launch_en from its falling-edge flop, and the code outputs reach
at most 0.230 ns (development run). The detailed router takes most of the
flow's CPU time. A die filled at 55 % with M2 and M3 mostly kept for pin
access, the detailed router's passes on workers of 14 global-routing cells
without the two full rip-up passes after the first, and the steps that time
the design on one thread took it from 31.3 CPU-minutes in the sign-off run
of 26f640d to 12.6 in a development run of 03a6002, 8.1 of them in the
detailed router, with setup 0.049 ns, hold 0.025 ns, 0 violations and
clock-to-output 0.2798 ns, and to 11.8 in the clean-clone run of d4b6bc8
with the same figures (galdutylock design failures and fixes, 3.11 and
3.12).

The loop bench delays the logic's outputs by that clock-to-output in every
run, so the routed logic's timing is inside the sign-off's loop rows at tt,
ss and ff (design review finding R4). The code and mode writes then reach
the core 280 ps after the logic's edge, the first launch of the run comes
one input period later, and the first tracking decision reads no race of
its own codes. The comparison starts at the first decision that does
(section 4.3).

4.15 Corner crossings
---------------------

Each block's shortest bench runs outside CI at ss and ff and at four
crossings that the specification's ranges allow. These are ss at -40 °C, ff
at 125 °C and 0.665 V, and the passives against the transistors, with ss at
kr and kc 0.85 and ff at kr and kc 1.15. `make crossings` runs the launch
bench (dcc_inbuf, dcc_pulsegen and dcc_outflop), the line_quick bench
(dcc_coarse_line and dcc_fine_line), the bbpd bench and the div4 bench two
at a time, and `tools/crossings.py` writes every figure beside its plain
corner's in build/crossings/table.rst. The line bench, the shortest that
runs the pass select, runs with `make crossings CROSSINGS_BENCHES=line`. The
bbpd and div4 decks hold no resistor, so their passive crossings set kc
alone. A run that fails, prints no figure or misses a row reads as a
failure in that table. The table below gives the main figures (schematic,
one run of each pair on the circuits of this sheet, folders
build/crossings/BENCH_RUN).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ss, -40 °C
     - ss, kr and kc 0.85
     - ff
     - ff, 125 °C, 0.665 V
     - ff, kr and kc 1.15
   * - launch, CLK_IN to pulse (ps)
     - 22.34
     - 18.90
     - 21.84
     - 13.70
     - 17.28
     - 13.96
   * - launch, shortest CLK_OUT phase (ps)
     - 70.66
     - 67.11
     - 70.54
     - 64.26
     - 66.81
     - 64.25
   * - launch, switched, hold and restart checks
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
   * - line_quick, code 0 and greatest code (ps)
     - 66.62, 559.9
     - 55.60, 442.4
     - 62.80, 528.9
     - 41.40, 322.0
     - 51.68, 432.4
     - 43.44, 336.0
   * - line_quick, largest and smallest fine step (ps)
     - 0.861, 0.173
     - 0.654, 0.239
     - 0.797, 0.146
     - 0.461, 0.153
     - 0.635, 0.105
     - 0.489, 0.175
   * - bbpd, wrong decisions and right from (ps)
     - 0, 0.32
     - 0, 0.20
     - 0, 0.32
     - 0, 0.06
     - 0, 0.11
     - 0, 0.06
   * - bbpd, offset (ps)
     - 0.055
     - 0.090
     - 0.055
     - 0.010
     - 0.060
     - 0.010
   * - div4, ratio and latest delay (ps)
     - 1, 41.81
     - 1, 35.24
     - 1, 36.84
     - 1, 22.82
     - 1, 27.79
     - 1, 25.22
   * - line, one pass at code 0 and at code 735 (ps)
     - 128.6, 623.5
     - 108.0, 497.1
     - 121.8, 589.6
     - 77.25, 358.6
     - 96.89, 478.3
     - 80.66, 374.0
   * - line, two passes at the greatest codes (ps)
     - 1252.3
     - 997.8
     - 1183.3
     - 718.8
     - 959.1
     - 750.1
   * - line, largest and smallest fine step (ps)
     - 1.17, 0.425
     - 1.07, 0.280
     - 1.11, 0.392
     - 0.790, 0.107
     - 0.946, 0.075
     - 0.815, 0.168
   * - line, write during a pass, excursion (steps)
     - 0.465
     - 0.593
     - 0.359
     - 0.625
     - 0.474
     - 0.692

Every block works at every crossing, and the line bench meets every locked
row at each. The smallest margin is the line's smallest fine step at ff,
125 °C and 0.665 V, 0.075 ps against 0.107 ps at ff, which is met. No case
needed a configuration of its own, so the project has none. The four short
benches' 24 runs took 48.1 CPU-minutes and the line bench's six runs 44.6.

5. CPU time of the sign-off
===========================

The table below gives the CPU time of every bench at each corner, on one
ngspice thread or, for the flow's detailed router, two threads, from the
cpu figures that each bench prints in its command.log in the clean-clone
sign-off run of `.ci/run` on d4b6bc8, with the planted faults' runs and the
whole run as `/usr/bin/time` measured it on 8 cores with nothing else on
the machine. `python3 tools/cpu_table.py RUN TIME_LOG` prints the table
from a run folder and that log, and generated the table below. Each figure
is rounded on its own, so the parts in brackets need not add to their
total, and the plan allows twice each cap at ff, where the step is 1.25
ps. The logic and flow benches run once, at no corner, and are listed under
tt.

.. list-table::
   :header-rows: 1

   * - CPU-minutes
     - tt
     - ss
     - ff
     - Total
     - Cap a corner, tt and ss
   * - loop (tables, transistor run)
     - 13.6 (5.8, 7.8)
     - 12.5 (5.8, 6.8)
     - 23.5 (9.4, 14.1)
     - 49.7
     - 12 (4, 8)
   * - model (tables, sweeps)
     - 5.5 (5.3, 0.1)
     - 4.8 (4.7, 0.1)
     - 9.3 (9.2, 0.1)
     - 19.6
     - 4
   * - line
     - 5.0
     - 5.5
     - 7.0
     - 17.5
     - 7
   * - mismatch
     - 6.1
     - 5.5
     - 9.8
     - 21.4
     - 7
   * - glitch, both duties
     - 3.2
     - 2.9
     - 5.8
     - 11.9
     - 4
   * - noise
     - 2.7
     - 2.5
     - 3.9
     - 9.2
     - 3
   * - logic
     - 0.1
     -
     -
     - 0.1
     - 2 once
   * - flow
     - 11.8
     -
     -
     - 11.8
     - 12 once
   * - Sign-off, every bench
     - 48.1
     - 33.8
     - 59.3
     - 141.1
     -
   * - Planted fault bypass_average_inverted (glitch)
     - 1.6
     -
     -
     - 1.6
     -
   * - Planted fault ck_ref_receiver_one_fin (model)
     - 4.9
     -
     -
     - 4.9
     -
   * - Planted fault held_window_in_32nds (logic)
     - 0.1
     -
     -
     - 0.1
     -
   * - Whole ``.ci/run``, 26.1 minutes elapsed
     -
     -
     -
     - 149.4
     -

The whole run, with the build, the project's 635 tests beside the sign-off,
the sign-off and its three planted faults, took 149.4 CPU-minutes against
the 170 allowed and 26.1 minutes on 8 cores, with a spec stage of 1,407 s
and a fault stage of 143 s. In this run the loop bench's tables at tt and
ss and the model bench at every corner are over their caps, and each is
listed in `signoff/pending` (galdutylock design failures and fixes, 4.6).

6. Open items
=============

Nothing analog is drawn on ASAP7, so the design has no layout, no extracted
netlist and no layout fault, and the wire-load study of section 4.12 stands
in for layout. Every item that the sign-off still fails or that the project
still owes is listed with its reason in `signoff/pending`, which CI prints.
The table below gives each such item, its best figure, the records of the
attempts made on it in galdutylock design failures and fixes, and whether
those records hold three attempts, so that the item is ready to be marked out
of reach. An item with fewer than three recorded attempts is still open
work, not out of reach.

.. list-table::
   :header-rows: 1
   :widths: 18 34 28 20

   * - Item
     - Best figure
     - Records
     - Three attempts recorded
   * - loop_cpu_time
     - 13.6, 12.5 and 23.5 CPU-minutes at tt, ss and ff against 12, 12 and 24, with tables of 5.8, 5.8 and 9.4 against 4, 4 and 8 (clean-clone run of d4b6bc8).
     - 4.1 (KLU, reltol, fewer saved vectors), 4.2 (charge tolerance at ff), 4.3 (one shared draft, since removed), 4.4 (shorter transistor run), 4.5 (codes deck in two halves), 4.6 (its own tables near its half period, the run's end at the port's switch, a start 6 steps off)
     - Yes
   * - bench_cpu_time
     - The model bench took 5.5, 4.8 and 9.3 CPU-minutes at tt, ss and ff against 4, 4 and 8, since it measures its own tables (clean-clone run of d4b6bc8). Every other bench was within its cap.
     - 4.6, which gives the cause
     - No
   * - wire_load_study
     - With every wire load at 0.3 fF at ss, the pass at code 0 takes 147.2 ps against 140.6 ps, and the fine steps run from -0.21 to 2.73 ps against 0 to 2.5 ps. With the coarse line's loads doubled at ss, the smallest fine step reads -0.027 ps.
     - 1.22, 1.24, 1.25, 1.26 and 2.48, each a mended margin at doubled loads
     - Yes
   * - port_switch_period
     - At 1.6 GHz and 80 % input duty at ss the switch to the corrected clock drops one CLK_OUT period. No row reads it.
     - 2.54, where the cause is not found
     - No
   * - relaunch_mid_duty
     - At 2.4 GHz and 50 % input duty at ss the relaunch runs 4.3 ps slower than the model bench's rows, which put that case's duty at 50.15 % against 49.56 % on transistors.
     - 2.55, where the cause is found and no fix was tried
     - No
   * - range_agreement_row
     - Agreement of 2.0, 1.4 and 18.7 % at 1.6 GHz and 80 % at tt, ss and ff (section 4.3.1), read by no row for CPU. At ff the run's flip point lay 0.69 ps from the lock deck's.
     - None beyond the runs of section 4.3.1
     - No
   * - bypass_lengthening
     - The shorter phase is lengthened by 2.45 to 2.55 ps at ss against 1 to 2 ps planned. The runt rows are met at every corner.
     - 1.21 (two inverter pairs, the RC average of CLK_IN, about 50 sizings of the third stage)
     - Yes
   * - time_step_error
     - A pass reads up to 2.8 ps long at tt against a 0.25 ps run, alike in every deck of a corner.
     - 2.17 (steps of 1, 2.5 and 5 ps), 2.38 (charge tolerance of 1e-18 C), 4.2 (charge tolerance of 1e-15 C at ff)
     - Yes
   * - fine_step_budget
     - The largest fine step at ss is 1.17 ps against the plan's 0.95 ps. The row's 2.5 ps is met.
     - 1.13 (four pull-up fins on the line's ends), 2.30 (tables with the interpolator's bow)
     - No, two
   * - detector_late_capture
     - A q_rep late by 60 ps or more at 20 % duty is not captured. The loop's searches approach from short passes and do not meet it.
     - 1.16, where the cause is found and no fix was tried
     - No
   * - line_stage_budget
     - The line at code 0 takes 51.8 ps at tt against a 47 ps stage budget, and the long end lost 7 % at ff against 5 %. The pass totals are met.
     - None beyond the measurement
     - No

No row of the specification that gates the sign-off is in this table. The
flow bench's CPU time, 11.8 minutes against 12, and the whole run's, 149.4
CPU-minutes and 26.1 minutes, are met in the clean-clone run of d4b6bc8 and
have left it. The release check, `signoff run signoff/dcc.toml --release`,
ran once on the clean clone of 26f640d, before this run, and ended SIGNOFF PASS, with 32 of 32 spec items
passed and 3 of 3 planted faults caught, in 33.3 minutes and 164.4
CPU-minutes for the sign-off alone with nothing else on the machine.

7. Behavioural view
===================

`view/dcc_view.sv` is a behavioural SystemVerilog view of the whole
corrector for SoC simulation. Its top level, dcc_view, holds the control
logic of `rtl/` unchanged (dcc_logic) and, in place of the transistor core,
dcc_view_core, which turns the logic's codes into pass delays from the block
tables of one corner. The view runs at a timescale of 1 ps with a precision
of 1 fs and real delays, since the detector's decisions turn on fractions of
a picosecond. It is compiled with the files of `rtl/` and with `view/` on
the include path, for example `iverilog -g2012 -I view view/dcc_view.sv
rtl/*.sv`. It is kept out of `rtl/`, which the flow bench synthesises whole.

7.1 Ports
---------

The ports of dcc_view are those of the loop bench's harness with the
logic's register port and clk_logic added and the supply and ground ports
left out. The table below gives them.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 56

   * - Port
     - Direction
     - Width
     - Meaning
   * - clk_in
     - input
     - 1
     - CLK_IN. Its rising edge launches pass 1.
   * - rst
     - input
     - 1
     - Active high and asynchronous. Resets the logic and sets the port to bypass. It must span one rising edge of clk_logic, which five CLK_IN cycles hold.
   * - reg_address, reg_data, reg_write
     - input
     - 3, 10, 1
     - Register port of the logic, taken at rising edges of clk_logic (sections 2.5 and 2.6).
   * - clk_out
     - output
     - 1
     - CLK_OUT, CLK_IN in bypass and the corrected clock in lock.
   * - clk_logic
     - output
     - 1
     - CLK_IN divided by four, the logic's clock, brought out for the register port.
   * - lock, out_of_range
     - output
     - 1 each
     - As the logic's ports of the same name (section 2.5).

After reset the INSERTION register must be written, as in the IP. The
table include gives the value for its tables as TABLES_INSERTION, which is
208 for the tt tables.

7.2 Behaviour
-------------

The view follows the equations of the phase-domain model (section 4.2) on
events. The table below gives each part of the core and what the view does
in its place.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Part
     - Behaviour
   * - Pass 1
     - A CLK_IN rising edge with launch_en high at that edge and tdc_mode low launches pass 1, and q_rep falls after the launch delay at the fall code. A CLK_IN rising edge that launches nothing sets q_rep high.
   * - Pass 2
     - The falling edge of q_rep relaunches pass 2, and q_rep rises after the relaunch delay at the rise code, or at the fall code while duty_mode is high.
   * - Pass delays
     - Each pass takes the code of the line bits at its start, and its delay straight in duty between the 20 % and 80 % rows at the input duty of the period before. The state that the code register passes through at a unit crossing reads as the boundary code.
   * - Detector
     - pd_early is 1 where q_rep rose before the next CLK_IN rising edge plus the detector offset, which is straight in duty between its values at 20 % and 80 %. Both inputs of the race are delayed by 20 ps, so that an offset of either sign can be taken. The result is retimed on the falling edge of clk_logic. The race after a period that launched nothing is not taken, so pd_early holds, as in the model.
   * - Divider
     - clk_logic is a twisted ring of two flops on the rising edges of CLK_IN, with no reset, from a power-up state that gives a rising edge of clk_logic at the first CLK_IN edge.
   * - Port
     - The bypass handshake of dcc_inbuf. byp_en moves through two flops on falling edges of CLK_IN and corr_en through two on falling edges of q_rep. byp_ack is byp_en. CLK_OUT is CLK_IN while byp_en is high and q_rep while corr_en is high.
   * - TDC
     - The one-shot launches at the first CLK_IN rising edge after tdc_arm rises and strobes at the next. The samples and pass counts are the model's from the ring times, and the pass counts clear while tdc_arm is low.

The table below gives the two delays that the view takes from outside the
block tables, from the div4 bench (the middle of its earliest and latest
clk_logic edge, section 4.6) and the bbpd bench (section 4.4).

.. list-table::
   :header-rows: 1

   * - Delay after the CLK_IN rising edge (ps)
     - tt
     - ss
     - ff
   * - clk_logic edge
     - 26.6
     - 36.8
     - 20.65
   * - Retiming of pd_early
     - 151
     - 221
     - 112

The view has no jitter or noise, no supply or temperature, and the tables
of one corner. It leaves out the shift of the passes on the corrected clock,
since the tables hold the bypass rows alone, as well as the faster first
launch after a pause (section 3.2), a code that changes during a pass, and
the detector's loss of a q_rep late by 60 ps or more (section 4.4). CLK_OUT
takes CLK_IN or q_rep with no delay, so the bypass path's lengthening of
the shorter phase (section 4.10) is absent.

7.3 Tables
----------

`make view` regenerates the include `view/dcc_view_tables_tt.svh` with
`tools/view_tables.py` from the tt block tables in `tests/cases/`, which
the logic bench also takes. The include holds the pass delays of both paths
at 20 % and 80 % duty at every code, the ring times, lap, strobe and pulse
width, the detector offsets at 20 % and 80 %, the delays of the table
above and TABLES_INSERTION, which the model's insertion_code gives for the
tables. The generator refuses tables that fail the model's checks, tables
of a lock deck, whose offset and shifts hold at one duty only, and tables
without both detector offsets. The include of another corner is selected by
defining DCC_VIEW_TABLES as its file name. Only the tt include is committed
and tested, and the test checks that it is the generator's output.

7.4 Test against the model
--------------------------

`tests/test_view.py` compiles the view, `rtl/` and the testbench in
`tests/view/` in Icarus with `iverilog -g2012 -Wall`, allowing no warning.
The testbench holds rst for 8 CLK_IN cycles, writes INSERTION at the first
clk_logic edge after reset and counts logic cycles from that edge to lock
or out-of-range, at most 1000, the model's run limit. After lock it waits
for the corrected clock, skips two CLK_OUT periods and times the next 64,
each with the code of its pass 2. The model runs each case from reset on
the same tables with the same insertion. A case passes when the view locks
where the model locks and sets out-of-range where the model does, with
lock codes within 1 code and the lock or out-of-range cycle within 4
logic cycles of the model's. In lock the mean duty of CLK_OUT over the 64
periods must lie within 0.01 % of model.output_duty at the view's own codes
and within 0.2 % (about one code at 3.2 GHz) of the model's mean duty over
the 16 logic cycles from the start of that window. A compile error, a failed
run or a missing result line fails the case, and no case is listed as a
miss.

The table below gives the figures of the test at commit 9c2d213 (view and
model), with lock cycles counted in logic cycles. The period at 1.0 GHz is
longer than two passes at the greatest code, and the period at 5.2 GHz is
shorter than two passes at code 0 (921.8 and 194.7 ps at 50 % duty on these
tables).

.. list-table::
   :header-rows: 1

   * - Case
     - Lock cycle, view (model)
     - Fall and rise codes, view (model)
     - CLK_OUT duty (%)
     - output_duty at the view's codes (%)
     - Model's window duty (%)
   * - 1.6 GHz, 20 %
     - 59 (59)
     - 429, 429 (429, 429)
     - 49.7290
     - 49.7291
     - 49.7291
   * - 1.6 GHz, 50 %
     - 55 (55)
     - 428, 428 (428, 428)
     - 49.8423
     - 49.8423
     - 49.8423
   * - 1.6 GHz, 80 %
     - 53 (53)
     - 428, 427 (428, 427)
     - 49.9581
     - 49.9581
     - 49.9581
   * - 2.4 GHz, 20 %
     - 59 (59)
     - 224, 225 (224, 225)
     - 49.4814
     - 49.4815
     - 49.4815
   * - 2.4 GHz, 50 %
     - 57 (57)
     - 223, 224 (223, 224)
     - 49.6233
     - 49.6232
     - 49.6232
   * - 2.4 GHz, 80 %
     - 53 (53)
     - 221, 222 (221, 222)
     - 49.7775
     - 49.7774
     - 49.7774
   * - 3.2 GHz, 20 %
     - 57 (57)
     - 113, 114 (113, 114)
     - 49.2898
     - 49.2897
     - 49.2897
   * - 3.2 GHz, 50 %
     - 55 (55)
     - 112, 113 (112, 113)
     - 49.4853
     - 49.4852
     - 49.4852
   * - 3.2 GHz, 80 %
     - 53 (53)
     - 111, 112 (111, 112)
     - 49.6808
     - 49.6808
     - 49.6808
   * - 1.0 GHz, 50 %
     - No lock, out-of-range at 10 (10)
     -
     -
     -
     -
   * - 5.2 GHz, 50 %
     - No lock, out-of-range at 14 (14)
     -
     -
     -
     -

In every case the state, codes and pd_early of the view equalled the
model's at every logic cycle up to lock or out-of-range. The whole test, 14
tests with the check of the include and of the generator's refusals, took
4.7 CPU-seconds (user and system time by `/usr/bin/time`). The test runs no
standby, loss of lock, register write other than INSERTION, or corner other
than tt.
