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
     - Interpolator of 32 equal tristate driver pairs between ca and cb
     - 322
   * - dcc_pass_select
     - 2:1 transmission-gate select of all 56 code bits by pass, far and mid-line pass counters with capture
     - 356
   * - dcc_outflop
     - Tag latch, toggle flop, AND-OR port stage and driver, identical replica stage into 20 fF
     - 64
   * - dcc_bbpd
     - Matched input buffers, NAND arbiter, capture while both inputs are high, retiming on clk_logic
     - 108
   * - dcc_div4
     - TSPC divide-by-four of ck_ref with keepers, the logic's clock
     - 36
   * - dcc_core
     - All of the above
     - 1,810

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

3. Operation
============

3.1 Sequence
------------

After reset the port is in bypass. The logic arms the TDC, seeds the fall code
from the measured period and runs the duty search with both passes at the fall
code, so that two passes fill one period whatever the insertion delay. It then
runs the phase search on the rise code. Lock is declared after four reversals
at a step of 1, and the port moves to the corrected clock. In lock the rise
code tracks by single steps, and the fall code follows the rise code's drift
averaged over 16 decisions, moving only when its target is a whole step or
more away, so a dithering rise code never moves it. Loss of lock (eight equal
decisions in a row) and standby exit rerun the TDC, and the held codes are
kept only if the seed lies within 42 codes of the fall code. That window is
the TDC's worst decode error at any corner plus one unit, so a relock at the
same frequency never reseeds and a change between 1.6 and 3.2 GHz always
does. On a match after standby the tracker is loaded with the held codes and
lock is declared after four tracking reversals, 15 logic cycles from standby
exit in the model, with no search.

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
     - The logic reads pd_early, writes the new code with the line empty and
       sets launch_en.
   * - E(4n + 1)
     - The first launch after the pause runs both passes at the new code.
   * - E(4n + 2)
     - The detector races the output's rising edge against this input edge,
       captures the result while both inputs are high, and retimes it 112 to
       221 ps after the ck_ref edge (ff to ss).
   * - E(4n + 2) falling clk_logic
     - launch_en drops, so E(4n + 3) and E(4n + 4) launch nothing and the line
       empties before the next write.

One search decision therefore takes one logic cycle. In tracking, launch_en
stays high and codes change by one step at clk_logic rising edges, which the
reflected code makes safe at any instant.

4. Results
==========

Every figure below is from the schematic unless it says model. Each table
names the bench that made it. The benches run through `signoff sim
signoff/dcc.toml BENCH --corner CORNER` (or `make BENCH CORNER=...`). The
pass path is that of commit b26fb30, the detector that of e5a91de, and the
TDC one-shot and the q_rep receiver those of 31ca984, and each table says
which of these its runs had. The line, model and loop tables are from the
whole sign-off run of 7b12899, with 32 codes a unit.

4.1 Delay line
--------------

The line bench runs one pass from CLK_IN, driven by the kit's BUFx4, through
the input buffer, pulse generator, coarse and fine line, pass select and
output flop to q_rep, with the codes from an XSPICE digital source. It lays
out every run from a first run at the corner. The table below gives its
figures from the whole sign-off run of `.ci/run` in a clean clone of commit
7b12899.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - One pass at code 0 (ps)
     - 96.27
     - 127.08
     - 77.10
     - 140.6 at most
   * - One pass at code 735 (ps)
     - 458.46
     - 621.70
     - 361.08
     - 343.8 at least
   * - Two passes at the greatest codes (ps)
     - 920.6
     - 1249.4
     - 724.6
     - 687.5 at least
   * - Largest fine step (ps)
     - 0.97
     - 1.17
     - 0.95
     - 2.5 at most
   * - Smallest fine step (ps)
     - 0.29
     - 0.39
     - 0.08
     - 0 at least
   * - Write during a pass, largest excursion (steps)
     - 0
     - 0.16
     - 0.31
     - 1 at most
   * - CPU time (minutes)
     - 11.8
     - 13.3
     - 13.5
     - 6 planned

With 32 codes a unit every step is positive. The smallest step is 0.29 ps
at tt, and at ss (0.39 ps) and ff (0.08 ps) it is a unit-boundary step. The
largest steps lie in the first third of a unit, where the interpolator
bows. The passes run at a 2.5 ps maximum time step,
which reads them about 0.7 % long against a 1 ps step.

4.2 Phase-domain model
----------------------

The model bench measures the block tables at its corner (pass delay against
code on both paths at 20 % and 80 % duty, the TDC ring times and the
detector's offset through the input buffer's receivers) and runs the
model, which holds the logic's search, tracking, lock, sequencer and TDC
encoder step for step. The table below gives its figures from the sign-off
run of 7b12899.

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
     - 140
     - 140
     - 140
     - 600 at most
   * - Relock from standby at the same frequency (input cycles)
     - 60
     - 60
     - 60
     - 80 at most
   * - Cases that fail to lock, 10 to 90 % duty at 1.6 GHz
     - 0 of 9
     - 0 of 9
     - 0 of 9
     - 0, stretch
   * - CPU time (minutes)
     - 10.0
     - 10.5
     - 16.3
     - 6 planned

Each range case runs twice, with the TDC reading high and low by its worst
decode error, and a case counts as a miss if it sets out-of-range, does not
lock, loses lock after lock, or ends outside 48.5 to 51.5 % duty or 5 ps of
static phase offset. Within a unit the model adds the interpolator's bow to
the straight line between the unit's boundaries, one bow for even and one for
odd units, each timed at every fourth fine code of unit 0 or 1 and taken
straight between. The delay is straight in duty between 20 % and 80 %. Since
commit 3d32cd8 the tables time only the unit boundaries within 64 codes of
the passes of the 1.6 and 3.2 GHz half periods, the span that the sweeps
reach, and a case whose launched codes leave that span counts as a miss. In
development runs of 3d32cd8 this took the model bench from 10.5 to 8.0
CPU-minutes at tt, with 7.3 at ss and 10.8 at ff, and the figures stayed the
same but for a lock time of 144 cycles at ff. The model has no noise,
metastability or mid-pass writes.

4.3 Closed loop
---------------

The loop bench runs at 3.2 GHz and 20 % input duty in two runs. The settling
run has the coarse line, fine line and pass select as one event model fitted
to the corner's tables, every other block as transistors and the logic in
Icarus. A short calibration run at the model's lock codes, in tracking mode
with the port on the corrected clock, sets the transistor blocks' part of
each pass. The settling run then runs both searches from presets 4 steps
below the model's lock codes and goes on for 12 logic cycles past the
model's lock time, and its settled codes are the fall code and the median
rise code of its last four logic cycles. The transistor run is the whole
core on transistors, started in lock at the settled codes with the rise
code 6 steps off, above them unless a unit boundary lies on that side, and
the model runs from the same start. Decks with the event line take a 1 ps
time step and the transistor run the tables' 2.5 ps. The table below gives its
figures from the sign-off run of 7b12899.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Model's lock codes, fall and rise (model)
     - 113, 115
     - 40, 41
     - 202, 201
     -
   * - Settling run locks and holds
     - 1
     - 1
     - 1
     - 1
   * - Settling run's lock time (ns) and codes
     - 29.23, 115, 114
     - 29.25, 38, 36
     - 27.97, 203, 202
     -
   * - Settling run's settled codes
     - 115, 111
     - 38, 41
     - 203, 198
     -
   * - Transistor run holds lock
     - 1
     - 1
     - 0
     - 1
   * - Output duty (%)
     - 50.09
     - 49.64
     - none
     - 48.5 to 51.5
   * - Static phase offset, magnitude (ps)
     - 0.55
     - 1.57
     - none
     - 5 at most
   * - Period jitter in lock, peak to peak (ps)
     - 1.42
     - 1.69
     - none
     - 6 at most
   * - Analog power in lock (µW)
     - 511.2
     - 445.3
     - none
     - 1000 at most, tt
   * - Model against transistors on the correction (%)
     - 42.9
     - 43.0
     - none
     - 20 at most
   * - CPU time (minutes)
     - 27.5
     - 26.7
     - 37.7
     - 25 planned

At tt the model follows the transistors' correction within 0.3 ps for six
cycles and then turns back two codes early, since the detector offset of the
block tables lies about 1 ps above the loop's own flip point, and that
1.2 ps gap over the 2.8 ps initial error gives the 42.9 %. At ff the
transistor run started at rise code 204 and stepped down with no reversal to
197, and the eighth equal decision dropped lock, although the full
transistor loop below held lock at ff at codes 204 and 201 to 202. Both stay
open in `signoff/pending`. The CPU time splits into the block tables (6.4 to
11.8 minutes, with only the unit boundaries near lock timed), the
calibration run (0.9), the settling run (11.7 to 13.0) and the transistor
run (6.4 to 13.3).

The whole transistor loop through both searches (`make loop_full`, from
presets 4 steps below the model's lock codes) was run once at each corner on
the circuits and logic of this section, with the presets taken from block
tables measured in bypass (development runs). The table below gives its
figures.

.. list-table::
   :header-rows: 1

   * - Figure (full transistor loop)
     - tt
     - ss
     - ff
   * - Lock declared (ns)
     - 27.98
     - 30.50
     - 27.97
   * - Codes at lock, fall and rise
     - 114, 113
     - 37, 36
     - 204, 204
   * - Lock held to the end of the run
     - 1
     - 0
     - 1
   * - Output duty (%)
     - 49.90
     - none
     - 49.83
   * - Static phase offset, magnitude (ps)
     - 0.58
     - none
     - 0.06
   * - Period jitter in lock, peak to peak (ps)
     - 1.38
     - none
     - 0.77
   * - Analog power in lock (µW)
     - 509.6
     - none
     - 643.0
   * - CPU time (minutes)
     - 21.6
     - 20.9
     - 54.6

At ss the searches ended at rise codes 36 and 37, and the tracker then
climbed to 43 until the eighth equal decision dropped lock at 40.5 ns. The
tracking lock at that fall code lies near rise code 45, and section 1.20 of
the design failures gives the open cause. The CPU times are from runs that
shared the machine with ten others.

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
restarts it (finding R9). The table below gives its figures, on the divider
of the first loop, which has not changed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Ratio exactly 4 before and after both gaps
     - 1
     - 1
   * - Shortest clk_logic phase over the run (ps)
     - 618.1
     - 614.6
   * - ck_ref rising to clk_logic edge, latest (ps)
     - 29.9
     - 41.8
   * - Input gap (ns)
     - 50.0
     - 50.0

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

The bypass path lengthens the high time, so at 80 % duty it shortens the
input's shorter phase. Case S4 asks for a path that lengthens whichever phase
is shorter, and the glitch bench is to judge it.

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
the cases of `make logic_bench` on commit 3d32cd8 (model), with lock and
relock times in input cycles.

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
     - Result
   * - reset
     - Reset values on every edge, asynchronous reset in lock
     - Pass, lock in 124
   * - cold_1g6, cold_2g4, cold_3g2
     - Lock from reset at 1.6, 2.4 and 3.2 GHz at the model's codes, duty and phase within the limits
     - Pass, lock in 120, 124 and 120 at the model's codes
   * - duty_20, duty_80
     - Lock at 20 % (3.2 GHz) and 80 % (1.6 GHz) input duty
     - Pass, duty 49.29 % and 49.96 %
   * - too_fast, too_fast_seed, too_slow
     - An input faster than two passes at code 0, one whose TDC seed lies below code 0, and one slower than two passes at the greatest code set out-of-range and keep the port in bypass
     - Pass, out-of-range after 13, 10 and 21 logic cycles
   * - standby_relock
     - Bypass before the launches stop, codes held, relock within 80 input cycles with no search
     - Pass, relock in 56
   * - frequency_change
     - Standby at 1.6 GHz, exit at 3.2 GHz, a reseed and no lock at half rate
     - Pass, reseeded and locked at 112 and 114
   * - phase_jump
     - A lasting step of the input period of 12 ps drops lock, and the loop relocks
     - Pass, lock dropped after 9 logic cycles, relock in 132
   * - input_loss
     - clk_logic stops for 50 ns and the logic stays locked or relocks, never out of range
     - Pass, stays locked
   * - reset_mid_search
     - Reset during the duty search restarts from the TDC
     - Pass, lock in 124
   * - registers
     - Every register written and read back, and each shown to act
     - Pass

The bench reported 0 failed checks in 15 cases and took 9.4 CPU-seconds. The
plant's detector takes the phase error against the nearest input edge,
where the model's takes it unwrapped, so that a half-rate lock is visible.
In input_loss the plant holds its inputs through the gap and adds one early
decision after it, so the case shows the logic held in lock and does not
exercise a relock. The planted fault in `tests/faults/` compares the
held-code window in 32nds of a code, and the bench catches it (2 failed
checks in standby_relock).

4.10 Output phases at switch-over
---------------------------------

The glitch bench holds the input buffer, pulse generator, a short line of
nine coarse units and four interpolator pairs built from the lines' own
cells, the output flop with the port's 20 fF, and the divider, with CLK_IN
from the kit's BUFx4 at 3.2 GHz and the input duty din. The logic's mode
bits come through 10 ps dac bridges and the kit x1 driver's resistance, and
a small digital stand-in for the logic passes byp_ack through two flops on
the real clk_logic before it drops launch_en. A first short run times the
short line at the corner, and the main run takes the largest code whose two
passes end before the next input edge, so the corrected clock has its usual
form. One run for each duty holds a switch-over from bypass to the corrected
clock and back, a loss of input for three periods while the port is on the
corrected clock, and a standby entry. Each figure is the shortest CLK_OUT
high or low time around its event over the least allowed, which is 40 % of
the period, or the input's shorter phase where byp_en is high at any instant
of that output phase. The table below gives the figures of development runs
on the circuits of commit a6dbc28.

.. list-table::
   :header-rows: 1

   * - Corner and input duty
     - Switch-over
     - Loss of input
     - Standby entry
     - CPU time (minutes)
   * - tt, 20 %
     - 1.029
     - 1.217
     - 1.031
     - 2.7
   * - tt, 80 %
     - 1.079
     - 1.211
     - 1.026
     - 2.7
   * - ss, 20 %
     - 1.033
     - 1.226
     - 1.035
     - 2.8
   * - ss, 80 %
     - 1.098
     - 1.243
     - 1.043
     - 2.8
   * - ff, 20 %
     - 1.021
     - 1.239
     - 1.022
     - 4.6
   * - ff, 80 %
     - 1.057
     - 1.230
     - 1.015
     - 6.1

Every ratio is at least 1, the limit. The bypass path's second stage takes a
0.5 ns RC average of CLK_IN, which switches in pull-up legs at low duty and
pull-down legs at high duty, so the input's shorter phase is lengthened at
both duties. The table below gives that lengthening at CLK_OUT in the same
runs, with the toggle flop stopped after standby and with it toggling as near
lock.

.. list-table::
   :header-rows: 1

   * - Lengthening of the shorter phase (ps)
     - tt
     - ss
     - ff
   * - 20 % duty, flop stopped
     - 1.89
     - 2.42
     - 1.47
   * - 80 % duty, flop stopped
     - 1.64
     - 2.38
     - 0.99
   * - 20 % duty, flop toggling
     - 2.04
     - 2.40
     - 1.46
   * - 80 % duty, flop toggling
     - 4.72
     - 5.35
     - 3.53

The planned window of 1 to 2 ps holds at tt only, since the skew scales with
the corner's delay. With the flop toggling, the port stage's AND-OR gate
couples the flop's state into the bypass edges, which lengthens the 80 % low
time by a further 3 ps. Both are listed in `signoff/pending`. The average
settles within 2.6 ns of the input starting or changing duty, and the bench
waits four time constants and fails a run whose average moves by more than
20 mV in a read bypass window. The planted fault takes the average one
inversion early, so the skew lengthens the longer phase, and the bench
reads a switch-over ratio of 0.962 at tt and 20 % duty.

4.11 Duty under mismatch
------------------------

The mismatch bench draws a threshold offset of 15 mV sigma for every
transistor of the input buffer, pulse generator, coarse and fine line, pass
select and output flop from each of 20 fixed seeds, and sets it as the
BSIM-CMG instance parameter delvtrand in a flattened netlist. Each sample
runs its own duty calibration at 3.2 GHz and 20 % input duty: it times two
passes at codes 10 either side of the nominal crossing, finds the fall code at
which two passes fill the period, and takes the whole code nearest it, as the
duty search ends within a step. The duty is pass 1 at that code over the
period, since in lock the rise code puts the output's rising edge on the next
input edge. The table below gives the figures of development runs on the
input buffer as it stood while its bypass path was built, before commit
a6dbc28. The figures move by up to 0.2 % with any edit of the blocks, since
the draws follow the netlist's order.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Lowest and highest duty (%)
     - 49.31, 49.80
     - 49.08, 50.11
     - 49.44, 49.91
     - 47.5 to 52.5
   * - Mean and sigma (%)
     - 49.50, 0.15
     - 49.64, 0.27
     - 49.62, 0.13
     -
   * - Calibrated fall codes
     - 111 to 116
     - 31 to 40
     - 194 to 204
     -
   * - Samples
     - 20
     - 20
     - 20
     - 20 at least
   * - CPU time (minutes)
     - 9.9
     - 9.4
     - 13.6
     - 12 planned

The sigma of 0.13 to 0.27 % agrees with the plan's 0.25 %. The nominal duty
lies 0.4 % below 50 %, because the launch pass runs about 3 ps shorter than
the relaunch pass when CLK_IN is low as pass 1 ends. The bench takes the
duty search's ideal end point and has no detector, so its nominal duty lies
below the loop bench's.

4.12 Margins with doubled wire loads
------------------------------------

Nothing analog is drawn on ASAP7, so the study below stands in for layout.
`make wire_loads` runs the line, glitch, mismatch, model and loop benches at
tt, ss and ff, first with the coarse line's wire loads doubled (a copy of
its netlist with 2·cwire on each of its 118 local nets), then with every
wire load doubled (cwire of 0.3 fF on every local net). The line and model
runs had the circuits of commit 3d32cd8 with the input buffer's bypass
chain as it stood while case S4 was built, which is off the pass path. The
glitch and mismatch runs had the circuits of commit a6dbc28. The loop bench
was not run with doubled wire loads, and the mismatch bench with every wire
load doubled ran at tt only, for want of CPU time. The table below gives each
row's margin inside its limit, in the row's unit, at 0.15 fF and with each
doubling, the coarse line first. The 0.15 fF column takes the line rows from
the sign-off run of 7b12899 (section 4.1, whose pass path the bypass change
does not touch), the model rows from the development runs of 3d32cd8
(section 4.2), and the glitch and mismatch rows from the development runs of
sections 4.10 and 4.11. A negative margin is a missed row, and "no figure"
is a run that gave none. The table is printed by `python3
tools/wire_load_study.py table` from those figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Limit
     - 0.15 fF
     - Coarse line at 0.3 fF
     - Every net at 0.3 fF
   * - half_period_min
     - ff
     - at most 140.6 ps
     - 63.5
     - 61.51
     - 56.1
   * - half_period_min
     - ss
     - at most 140.6 ps
     - 13.52
     - 8.061
     - no figure
   * - half_period_min
     - tt
     - at most 140.6 ps
     - 44.33
     - 41.15
     - 33.07
   * - half_period_max
     - ff
     - at least 343.8 ps
     - 17.28
     - 52.8
     - 57.85
   * - half_period_max
     - ss
     - at least 343.8 ps
     - 277.9
     - 386.4
     - no figure
   * - half_period_max
     - tt
     - at least 343.8 ps
     - 114.7
     - 177.7
     - 186.4
   * - rise_delay_max
     - ff
     - at least 687.5 ps
     - 37.1
     - 108.1
     - 119.3
   * - rise_delay_max
     - ss
     - at least 687.5 ps
     - 561.9
     - 779
     - no figure
   * - rise_delay_max
     - tt
     - at least 687.5 ps
     - 233.1
     - 359
     - 377.7
   * - fine_step
     - ff
     - at most 2.5 ps
     - 1.55
     - 1.607
     - 1.493
   * - fine_step
     - ss
     - at most 2.5 ps
     - 1.33
     - 0.9592
     - no figure
   * - fine_step
     - tt
     - at most 2.5 ps
     - 1.53
     - 1.403
     - 1.186
   * - monotonic
     - ff
     - at least 0 ps
     - 0.08
     - 0.2138
     - 0.08153
   * - monotonic
     - ss
     - at least 0 ps
     - 0.39
     - -0.3942
     - no figure
   * - monotonic
     - tt
     - at least 0 ps
     - 0.29
     - -0.05326
     - 0.2457
   * - duty_mismatch_low
     - ff
     - at least 47.5 %
     - 1.936
     - 1.918
     - no figure
   * - duty_mismatch_low
     - ss
     - at least 47.5 %
     - 1.577
     - 2.519
     - no figure
   * - duty_mismatch_low
     - tt
     - at least 47.5 %
     - 1.813
     - 1.745
     - 1.617
   * - duty_mismatch_high
     - ff
     - at most 52.5 %
     - 2.591
     - 2.529
     - no figure
   * - duty_mismatch_high
     - ss
     - at most 52.5 %
     - 2.389
     - 1.645
     - no figure
   * - duty_mismatch_high
     - tt
     - at most 52.5 %
     - 2.703
     - 2.636
     - 2.7
   * - mismatch_samples
     - ff
     - at least 20
     - 0
     - 0
     - no figure
   * - mismatch_samples
     - ss
     - at least 20
     - 0
     - 0
     - no figure
   * - mismatch_samples
     - tt
     - at least 20
     - 0
     - 0
     - 0
   * - runt_bypass
     - ff din=0.2
     - at least 1
     - 0.02073
     - 0.02117
     - 0.0204
   * - runt_bypass
     - ff din=0.8
     - at least 1
     - 0.05718
     - 0.05682
     - 0.06034
   * - runt_bypass
     - ss din=0.2
     - at least 1
     - 0.03309
     - 0.03287
     - no figure
   * - runt_bypass
     - ss din=0.8
     - at least 1
     - 0.09829
     - 0.1005
     - no figure
   * - runt_bypass
     - tt din=0.2
     - at least 1
     - 0.02933
     - 0.02847
     - 0.02909
   * - runt_bypass
     - tt din=0.8
     - at least 1
     - 0.07916
     - 0.07889
     - 0.08713
   * - runt_loss
     - ff din=0.2
     - at least 1
     - 0.2388
     - 0.2199
     - 0.2285
   * - runt_loss
     - ff din=0.8
     - at least 1
     - 0.2295
     - 0.2153
     - 0.2239
   * - runt_loss
     - ss din=0.2
     - at least 1
     - 0.2257
     - 0.2346
     - no figure
   * - runt_loss
     - ss din=0.8
     - at least 1
     - 0.2427
     - 0.2322
     - no figure
   * - runt_loss
     - tt din=0.2
     - at least 1
     - 0.217
     - 0.2304
     - 0.2264
   * - runt_loss
     - tt din=0.8
     - at least 1
     - 0.2111
     - 0.2238
     - 0.2307
   * - runt_standby
     - ff din=0.2
     - at least 1
     - 0.0223
     - 0.02358
     - 0.02155
   * - runt_standby
     - ff din=0.8
     - at least 1
     - 0.01475
     - 0.01279
     - 0.01646
   * - runt_standby
     - ss din=0.2
     - at least 1
     - 0.03483
     - 0.03459
     - no figure
   * - runt_standby
     - ss din=0.8
     - at least 1
     - 0.04252
     - 0.04249
     - no figure
   * - runt_standby
     - tt din=0.2
     - at least 1
     - 0.03047
     - 0.02997
     - 0.02899
   * - runt_standby
     - tt din=0.8
     - at least 1
     - 0.02598
     - 0.02612
     - 0.02758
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
     - no figure
   * - lock_range
     - tt
     - at most 0
     - 0
     - no figure
     - no figure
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
     - no figure
   * - lock_range_cases
     - tt
     - at least 35
     - 10
     - no figure
     - no figure
   * - lock_time
     - ff
     - at most 600 cycles
     - 456
     - 460
     - 456
   * - lock_time
     - ss
     - at most 600 cycles
     - 460
     - 460
     - no figure
   * - lock_time
     - tt
     - at most 600 cycles
     - 460
     - no figure
     - no figure
   * - relock_time
     - ff
     - at most 80 cycles
     - 20
     - 20
     - 28
   * - relock_time
     - ss
     - at most 80 cycles
     - 20
     - 28
     - no figure
   * - relock_time
     - tt
     - at most 80 cycles
     - 20
     - no figure
     - no figure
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
     - no figure
   * - wide_duty
     - tt
     - at most 0
     - 0
     - no figure
     - no figure
   * - write_disturbance
     - ff
     - at most 1
     - 0.69
     - 0.666
     - 0.7684
   * - write_disturbance
     - ss
     - at most 1
     - 0.84
     - 0.9287
     - no figure
   * - write_disturbance
     - tt
     - at most 1
     - 1
     - 0.8134
     - 0.8692

Doubling the coarse line's wire loads makes the unit-boundary step negative
at tt and ss, so the row monotonic is missed there, and the block tables at
tt found two rising evt edges in one fine period, so the model bench gave no
figure. With every wire load doubled, pass 2 is lost at the shortest codes at
ss in the line and glitch benches, and the model bench at tt found two evt
edges and at ss a lost pass 2. Every other row holds its limit with doubled
wire loads. The failures are listed in `signoff/pending` and in galdutylock
design failures and fixes, section 1.22, and are not mended.

5. Not built yet
================

The noise bench, the logic's OpenROAD flow and the corner crossings are
later work, and the wire-load study has no loop bench runs yet. Each is
listed with its reason in `signoff/pending`, which CI prints, with the rows
that are still unmet and the benches over their CPU caps. Nothing analog is
drawn on ASAP7, so the design has no layout, no extracted netlist and no
layout fault. The wire-load study of section 4.12 stands in for layout.
