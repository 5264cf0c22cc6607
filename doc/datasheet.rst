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

TRANSISTOR_TABLE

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

RESULTS_SECTION

5. Not built yet
================

The line, glitch and mismatch benches, the phase-domain model with its agree
and noise benches, the logic's cocotb bench and its OpenROAD flow, the four
planted faults and the wire-load study are later work. Each is listed with its
reason in `signoff/pending`, which CI prints.
