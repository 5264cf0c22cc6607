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
     - CLK_IN receiver and an identical q_rep receiver with equal loads, launch gate latched while ck_ref is low, relaunch selector, bypass clock path, glitch-free bypass handshake
     - 162
   * - dcc_pulsegen
     - Two identical edge-to-pulse sections ORed onto the line input, TDC one-shot launch and strobe
     - 126
   * - dcc_coarse_line
     - 24 lattice units with one forward and two merge chains, 26 TDC samplers
     - 634
   * - dcc_fine_line
     - Interpolator of 32 equal tristate driver pairs between ca and cb
     - 322
   * - dcc_pass_select
     - 2:1 transmission-gate select of all 56 code bits by pass, far and mid-line pass counters with capture
     - 352
   * - dcc_outflop
     - Tag latch, toggle flop, AND-OR port stage and driver, identical replica stage into 20 fF
     - 64
   * - dcc_bbpd
     - Matched input buffers, NAND arbiter, capture while both inputs are high, retiming on clk_logic
     - 76
   * - dcc_div4
     - TSPC divide-by-four of ck_ref with keepers, the logic's clock
     - 36
   * - dcc_core
     - All of the above
     - 1,772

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

A code c is written as c = 33 k + w, with unit k from 0 to 22 and w from 0 to
32. For even k, chain A turns at unit k and chain B at unit k + 1, and w of
the 32 interpolator pairs are driven from cb. For odd k, chain B turns at
unit k and chain A at unit k + 1, and w pairs are driven from ca. Code 33 k
+ 32 and code 33 (k + 1) give the same delay, and the step between them only
moves the turn of the chain that holds no weight. Every one-step change
therefore flips at most two bits, and any mix of old and new bits lands within
one step of both (tests/logic/code_encode_tb.sv). The largest code is 758.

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
code tracks by single steps and the fall code follows it by rescaling. Loss of
lock (eight equal decisions in a row) and standby exit rerun the TDC, and the
held codes are kept only if the measured half period matches the fall code
within one unit, so a changed input frequency is never tracked from stale
codes.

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
       captures the result while both inputs are high, and retimes it about
       120 ps after clk_logic falls.
   * - E(4n + 2) falling clk_logic
     - launch_en drops, so E(4n + 3) and E(4n + 4) launch nothing and the line
       empties before the next write.

One search decision therefore takes one logic cycle. In tracking, launch_en
stays high and codes change by one step at clk_logic rising edges, which the
reflected code makes safe at any instant.

4. Results
==========

Every figure below is from the schematic. Each table names the bench that
made it. The benches run through `signoff sim signoff/dcc.toml BENCH --corner
CORNER` (or `make BENCH CORNER=...`) on the netlists of this release.

4.1 Closed loop
---------------

The closed loop runs every block as transistors with the logic in Icarus
(`benches/loop.sp`, `make lock`). CLK_IN is 3.2 GHz at 20 % duty from the
kit's BUFx4 with 10 ps source edges, CLK_OUT carries 20 fF, and both codes
start from presets below lock. The table below gives the figures of the loop
bench at each corner, over the last 32 input cycles of a 44 ns run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Locked through the window
     - 1
     - 0
     - 0
     - 1
   * - Lock flag rises (ns)
     - 27.98
     - none
     - none
     -
   * - Output duty (%)
     - 50.13
     - none
     - none
     - 48.5 to 51.5
   * - Static phase offset, magnitude (ps)
     - 3.09
     - none
     - none
     - 5 at most
   * - Peak-to-peak period jitter in lock (ps)
     - 2.01
     - none
     - none
     - 6 at most
   * - Analog power in lock (µW)
     - 471
     - none
     - none
     - 1000 at most, tt

The figures in lock are given only where the loop held lock through the
window. At tt the searches started from fall 65 and rise 65 and locked at fall
72 and rise 71. At ff the duty search had to raise the fall code from 65 to
156 and the phase search had not finished by the end of the run. At ss the
duty search did not finish. Both need presets or a TDC seed of their own
corner, which is later work. The tt run took 37.6 minutes of CPU for 44 ns,
against 25 minutes planned. In ngspice's own accounting of a development run of the same deck, device
evaluation was 88 % of the time, so the remedy is fewer transistors or a
shorter search rather than solver settings.

4.2 Phase detector
------------------

The bbpd bench sweeps the skew of qrx against ck_ref from -10 to +10 ps in
both edge orders, with ck_ref at 20 % and 80 % duty (finding R5 and case S2).
The table below gives its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Detector offset, worst of both duties (ps)
     - 0.25
     - 2.25
     - 0
   * - Offset at 20 % duty (ps)
     - 0
     - 0
     - 0
   * - Offset at 80 % duty (ps)
     - 0.25
     - 2.25
     - 0
   * - Wrong decisions at 2 ps or more of skew
     - 0
     - 1
     - 0
   * - Skew cases
     - 104
     - 104
     - 104
   * - Retiming instant after the ck_ref edge (ps)
     - 125.5
     - 180.0
     - 93.4

At ss the detector misreads one early decision of 2 ps at 80 % duty. The loop
runs at 20 % duty, where the offset is zero at every corner.

4.3 TDC
-------

The tdc bench arms the TDC once at each of 12 input periods from 1.6 to
3.2 GHz, placed at the wrap points, where the strobe lands in the recirculation
path or just past the far or mid-line counter (finding R7). The table below
gives its figures at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - Forward unit (ps)
     - 8.02
   * - Recirculation path (units)
     - 3.57
   * - Constant offset, strobe path less launch path (units)
     - 2.50
   * - Worst decode error, raw (units)
     - 3.11
   * - Worst decode error, offset removed (units)
     - 1.46
   * - Cases
     - 12

The largest errors, 1.3 to 1.5 units, fall where the pulse's leading edge is
between the far end and the line input, where no sampler sees it. The bench
decodes with the mid-line counter below unit 12 and the far counter from unit
12 on. The logic's encoder uses a different split (far counter for units 6 to
17), which its own testbench checks on an ideal line. The two are not yet
compared on the bench's samples.

4.4 Divider
-----------

The div4 bench stops ck_ref for 50 ns, held low and then held high, and
restarts it (finding R9). The table below gives its figures.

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

4.5 Launch path and output stage
--------------------------------

The launch bench runs the input buffer, pulse generator and output flop as a
loop around a fixed inverter delay. The table below gives its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 20 % duty
     - tt, 80 % duty
     - ff, 20 % duty
   * - CLK_IN to pulse (ps)
     - 24.30
     - 24.30
     - 19.80
   * - q_rep falling to pulse (ps)
     - 24.63
     - 24.63
     - 19.15
   * - Launch and relaunch mismatch (ps)
     - 0.33
     - 0.33
     - 0.64
   * - Pulse width (ps)
     - 36.4
     - 36.2
     - 27.0
   * - evt to q_rep, falling and rising (ps)
     - 36.7, 36.3
     -
     -
   * - CLK_OUT edge, 10 to 90 % (ps)
     - 9.7
     -
     -
   * - ck_ref and qrx receiver skew (ps)
     - 0.36
     -
     -
   * - Bypass high time less CLK_IN high time (ps)
     - +0.41
     -
     -

The receiver skew of 0.36 ps enters both the static phase offset and the duty
budgets (case S3). The bypass path lengthens the high time by 0.41 ps, so at
80 % duty it shortens the input's shorter phase. Case S4 asks for a path that
lengthens whichever phase is shorter, and the glitch bench is to judge it.

4.6 Delay line
--------------

The line_quick bench drives the coarse line, interpolator and pass select from
a pulse source and measures the pass for 44 codes. The table below gives its
figures. It is a quick check, and the line bench that the specification's rows
read is later work. Its timed code writes are set for tt and ff, and its ss
result is not valid.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff
   * - Line delay at code 0 (ps)
     - 56.0
     - 45.6
   * - Line delay at the greatest code (ps)
     - 420.6
     - 332.8
   * - Unit, mean over 23 units (ps)
     - 15.85
     - 12.49
   * - Largest fine step (ps)
     - 0.73
     - 0.57
   * - Smallest fine step (ps)
     - 0.21
     - 0.16
   * - Stray edges on ca or cb
     - 0
     - 0

4.7 Behavioural loop
--------------------

The loop was first closed on behavioural blocks (`benches/loop_behavioural.sp`,
XSPICE event models and the analog delay model, read by no row) with the same
logic. At tt it locked at 30.1 ns with a duty of 50.19 %, a static phase
offset of 0.47 ps and 2.98 ps of period jitter. All eight blocks were then
replaced by their transistor netlists in one step for `benches/loop.sp`,
rather than one at a time.

5. Not built yet
================

The line, glitch and mismatch benches, the phase-domain model with its agree
and noise benches, the logic's cocotb bench and its OpenROAD flow, the four
planted faults and the wire-load study are later work. Each is listed with its
reason in `signoff/pending`, which CI prints.
