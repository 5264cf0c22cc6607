.. ============================================================================
.. design_failures.rst         design failures met and their fixes
.. ============================================================================

==========================================
galdutylock design failures and fixes
==========================================

Each note gives a failure met while the blocks, benches and logic were built,
its cause and the fix now in the design. Runs are at the typical corner unless
a note says otherwise.

1. Analog blocks
================

1.1 Detector keepers stronger than the latch
--------------------------------------------
The first arbiter latch never went high, so pd_early was stuck at 0. Its
keepers used long RVT channels to be weak, but in these models a longer channel
barely lowers the drive (one RVT fin gives 36 µA at 20 nm, 23 µA at 60 nm and
17 µA at 100 nm). The keepers overpowered the latch's input stack. All four
detector latches now use clocked feedback, and the divider's keepers are RVT
at 100 nm.

1.2 Narrow early wins read as late
----------------------------------
With 80 % input duty the detector read early decisions of up to 5.5 ps as
late, eight times in the bbpd bench. The capture latch moves only when qrx
wins, and its one-fin LVT input did not cross mid-rail before the capture
edge. The input stage is now two-fin SLVT, with an identical copy loading the
other arbiter output.

1.3 Retiming too early for a late decision
------------------------------------------
In the first closed-loop run the detector retimed its decision 72 ps after
the ck_ref edge, before a decision from a 50 ps late output had been captured,
so the logic read the previous race. The retiming clock now passes two slow
stages into 2.6 fF each and samples about 140 ps after the ck_ref edge.

1.4 Divider output late
-----------------------
The first divider gave clk_logic 41 ps after ck_ref. SLVT devices in its
second and third stages and in the output driver brought it to 23 to 30 ps.

1.5 Launch and relaunch paths 6 ps apart
----------------------------------------
The launch path took 20 ps and the relaunch path 26 ps, which would have put
3 ps into the high time. The launch NOR was cut to one fin and the relaunch
NANDs raised to three and four fins, which left 0.33 ps (launch bench).

1.6 Receiver skew
-----------------
ck_ref and qrx differed by 0.98 ps because the q_rep receiver's first stage
drove a larger gate. A two-fin dummy on the clk_in side brought the skew to
0.36 ps (launch bench).

1.7 Pulse width set by input duty
---------------------------------
The pulse was 42.2 ps wide at 20 % duty and 40.0 ps at 80 %, because the
delay chain had not recovered during the short low phase. The chain's stages
are now slow on the edge that sets the width and fast on recovery, giving
36.4 ps and 36.2 ps.

1.8 Toggle flop reset inconsistent
----------------------------------
The flop's master forced 0 under reset while the slave passed it with the
clock high, so q came up 1 when reset released and corr_en rose with byp_req
still 1. The master now resets through a NAND on the inverted reset, so both
latches agree.

1.9 Launch gate latch hold window
---------------------------------
A launch_en change 3 to 13 ps after a CLK_IN rising edge left a 10 ps runt on
hold. The logic changes launch_en only at clk_logic edges, which follow
ck_ref by more than 20 ps, so the window is avoided by timing, and it is
recorded here as a hold requirement of the launch gate.

2. Benches and tools
====================

2.1 No operating point
----------------------
Benches with the latches of the input buffer, the detector or the divider
failed to find an operating point. They start from zero with `uic`, and
reset and hold set every state before the first measured edge.

2.2 Supply cut off on long instance lines
-----------------------------------------
In the first loop run the core drew no current at all, and a later run showed
the pass select unpowered. ngspice rewrites a node named like a parameter
(vdd) when it stands beyond the 100th node of an instance line, and the core,
harness and pass select instances all have more than 100 nodes. The supply
nets above the blocks are now named supply and ground, and the bridge models
stand outside the harness subcircuit.

2.3 Redirection in control lines
--------------------------------
The characters > and < in ngspice control lines were read as output
redirection and voided a result. The benches use gt, lt, and and or.

2.4 Wide d_cosim ports
----------------------
A single logic port wider than 32 bits gave all-zero outputs or hung ngspice.
The cosimulation wrapper splits its ports into 32 bits or fewer. A test reads
every output after the presets load, so a change of bit order fails it.

3. Logic
========

3.1 Zero-time loop in the sequencer
-----------------------------------
Default assignments in the sequencer's combinational block toggled the search
enable for zero time, which re-triggered the search's combinational block and
then the sequencer's. The control decisions are now apart from the code
selection, and no search or tracking output feeds back into the control
block.

3.2 Three bits flipped at a unit boundary
-----------------------------------------
With 32 codes a unit, the step from the last fine code of a unit to the next
unit moved a turn (two bits) and a weight (one bit) at once, and one mix of
old and new bits decoded two steps from the old code. Each unit now holds 33
codes. Code 33k + 32 and code 33(k + 1) give the same delay, and the step
between them moves only the turn of the chain that holds no weight. Every
one-step change now flips at most two bits, and every mix decodes within one
step of both ends (code_encode testbench).

3.3 TDC counter read while clocking
-----------------------------------
Reading the mid-line counter for pulse positions from unit 12 read it while
it was being clocked. The far counter now serves units 6 to 17 and the mid
counter the rest, so the counter read is at least a quarter line from its
clocking point.

4. Loop bench run time
======================

4.1 CPU time over plan
----------------------

The loop bench was planned at under 25 minutes of CPU at tt. Its 44 ns run
takes 37.6 minutes (`make lock`), about 52 s of CPU for each simulated
nanosecond with 1,772 transistors. ngspice's own accounting of a development
run of the same deck gave 2.97 Newton iterations a time point and 88 % of the
time in device evaluation. Three attempts on the solver were measured on the
first 1.5 ns of the deck at tt. KLU in place of the default sparse solver cut
the time by 7 % (65.4 s against 70.3 s), and it is kept. A reltol of 2e-3
saved 3 % more (63.6 s) and was not kept, since the fine step is 0.5 ps. Saving
only the four vectors that the figures read saved 3.5 % (63.2 s) and was not
kept either. The step stays at 1 ps. The remaining levers are fewer
transistors in the loop or fewer search decisions, and the item stays in
`signoff/pending` until one of them brings the run under 25 minutes.
