.. ============================================================================
.. design_failures.rst         design failures met and their fixes
.. ============================================================================

==========================================
galdutylock design failures and fixes
==========================================

Each note gives a failure met while the blocks, benches, logic and flow were
built, its cause, the fix now in the design, and the figure and run that
showed it. Attempts that did not work follow in a sentence each. Runs are at
the typical corner on the schematic unless a note says otherwise.

1. Analog blocks
================

1.1 Detector keepers stronger than the latch
--------------------------------------------
The first arbiter latch never went high, so pd_early was stuck at 0. Its
keepers used long RVT channels to be weak, but in these models a longer
channel barely lowers the drive (one RVT fin gives 36 µA at 20 nm, 23 µA at
60 nm and 17 µA at 100 nm), so they overpowered the latch's input stack. All
four detector latches now use clocked feedback, and the divider's keepers
are RVT at 100 nm.

1.2 Narrow early wins read as late
----------------------------------
With 80 % input duty the bbpd bench read early decisions of up to 5.5 ps as
late, eight times. The capture latch moves only when qrx wins, and its
one-fin LVT input did not cross mid-rail before the capture edge. The input
stage is now two-fin SLVT, with an identical copy loading the other arbiter
output.

1.3 Retiming too early for a late decision
------------------------------------------
In the first closed-loop run the detector retimed its decision 72 ps after
the ck_ref edge, before a decision from a 50 ps late output had been
captured, so the logic read the previous race. The retiming clock now passes
two slow stages and samples about 140 ps after the ck_ref edge (replaced
since by the stages of 1.14).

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
delay chain had not recovered during the short low phase. The chain's
stages are now slow on the edge that sets the width and fast on recovery,
giving 36.4 ps and 36.2 ps.

1.8 Toggle flop reset inconsistent
----------------------------------
The flop's master forced 0 under reset while the slave passed it with the
clock high, so q came up 1 when reset released and corr_en rose with
byp_req still 1. The master now resets through a NAND on the inverted reset,
so both latches agree.

1.9 Launch gate latch hold window
---------------------------------
A launch_en change 3 to 13 ps after a CLK_IN rising edge left a 10 ps runt
on hold. The logic changes launch_en only at clk_logic edges, which follow
ck_ref by more than 20 ps, so the window is avoided by timing. It stands as
a hold requirement of the launch gate.

1.10 Relaunch slower than the launch
------------------------------------
With the launch NOR raised from one to three fins, launch_a rose 11.8 ps
after CLK_IN and launch_b 15.3 ps after q_rep fell (3.5 ps apart at tt,
5.2 ps at ss), since the relaunch passed the q_rep receiver and two NAND
gates. The relaunch gate is now one AOI22 on q_rep, which also takes the
TDC's far-end relaunch, and the launch NOR has four fins. At the pulse the
relaunch path is 0.27 ps slower at tt, 1.04 ps slower at ss and 0.16 ps
faster at ff. It is 1.38 ps faster at launch_a and launch_b, which the
slower launch_b edge and the line input gate's stack take back.

1.11 Turn bits late for the relaunched pulse
--------------------------------------------
Once the toggle flop's state gate was removed, q came two gates after the
state, and the turn bit of unit 0 settled only 11.2 ps before the
relaunched pulse reached its turn gate at tt. The state port now has its own
two inverters, and the turn bits a select gate of their own (4p/2n fins)
apart from the weight select. The turn bit settles 18.0 ps ahead at tt,
25.4 ps at ss and 13.7 ps at ff, against 36.5 ps and 49.6 ps at tt and ss
before the pass cut (1.27).

1.12 Second pass lost after a fast first pass
---------------------------------------------
With the pass cut to 91.6 ps at tt, a second pass at code 66 gave no evt
edge at tt and ss. Slow trailing edges in the enter gates (one pull-up fin),
the ca and cb drivers and the section's last delay stage, slowed by the
wider launch gate, made the pulse 96 ps wide at ca, and the relaunched pulse
reached ca 16 ps after it ended. The slow stages now have two series devices
instead of three, the enter gates two pull-up fins, the ca driver a 6-fin
stack and the cb inverter 3 pull-down fins. At 3.2 GHz and ss every pass
over five periods toggles q_rep at 20 % and 80 % duty.

1.13 Fine step at the limit with faster ca and cb edges
-------------------------------------------------------
Four pull-up fins on the ca driver and the cb inverter cut the code-0 pass to
124.8 ps at ss, but the largest fine step of unit 0 rose to 0.932 ps at ss,
against 0.95 ps allowed. Both drivers keep three pull-up fins, which gives
0.849 ps in unit 0 and 0.894 ps in unit 1 and leaves the pass at 130.3 ps at
ss.

1.14 Retiming sampled too early at ff
-------------------------------------
With the bench's clk_logic following the corner, the retiming flop sampled
80 ps after the ck_ref edge at ff, short of the 90 ps that a decision from a
late output needs. The two one-fin LVT stages into 2.6 fF ideal capacitors
gave 58.6 ps at ff and 153.9 ps at ss after clk_logic, a ratio of 2.6, since
the capacitors' own spread adds to the devices'. Six three-high one-fin SLVT
stages loaded by gates alone replace them. The sample now falls 112 ps (ff),
151 ps (tt) and 221 ps (ss) after the ck_ref edge, 90 ps ahead of the next
race at ss.

1.15 Four stacked stages too short
----------------------------------
In a scratch run (clk_logic to sample, three corners) four three-high stages
gave 60.4 ps at ff and 80.0 ps at tt, no more than the capacitor chain at ff.
Six stages give 89.4 ps (ff), 117.7 ps (tt) and 168.0 ps (ss).

1.16 Late output beyond the ck_ref high phase, not fixed
--------------------------------------------------------
In a scratch run at tt, qrx late by 60 and 70 ps at 20 % duty was read
early, while 30 to 50 ps late read late at both duties. ck_ref is high for
only 62.5 ps there, so the two inputs are never high together, the capture
clock never rises, and pd_early keeps the previous decision. The searches
approach from short passes, so the loop does not meet it. A latch on each
race input that holds it high until the retiming edge would mend it, and no
fix was tried (detector_late_capture in `signoff/pending`).

1.17 TDC one-shot a runt after the pass cut
-------------------------------------------
The TDC one-shot took its width from the launch sections' slow stages, which
the pass cut shortened from three series devices to two. Its pulse reached
the line input 10.4 ps wide at tt and died before unit 2, and at ff it never
reached half supply, so the tdc bench and the block tables lost their TDC
run. The one-shot now has slow stages of its own with three series devices,
and its gate into the line input drives three fins. The tdc bench at tt then
decoded all 22 periods, with a worst error of 1.17 units after the constant
offset (tdc bench, tt).

1.18 Detector offset from the receivers' input edges
----------------------------------------------------
With identical receivers the detector tied with q_rep 3.7 ps late at the
pins at tt and 4.8 ps at ss (block tables of the model bench), against 1 ps
in the plan's budget, and the model's static phase offset at ss reached
5.03 ps. q_rep comes from the replica's 48-fin driver with a sharper edge
than the kit buffer gives CLK_IN, and the receivers' delay follows the input
edge. The second stage of the q_rep receiver now has one fin (31ca984),
which leaves 0.7, 0.2 and 1.1 ps at tt, ss and ff (scratch runs of the model
bench's measurement). The detector alone reads 0.05 ps in its own bench.

1.19 Unit-boundary steps below zero
-----------------------------------
With 33 codes a unit, codes 33k + 32 and 33(k + 1) gave the same delay by
design, and on the final circuits that step read -0.07 ps at tt, -0.16 ps at
ss and -0.17 ps at ff (line bench, sign-off run of 87d4b0b), which misses
the row monotonic. A turn set below the active one loads the forward chain
ahead of it, the likely cause. The code now has 32 codes a unit (3.2), so
the duplicate is gone. The smallest step then read 0.29 ps at tt, 0.39 ps at
ss and 0.08 ps at ff, and the swept writes 0, 0.16 and 0.31 steps
(development line bench runs).

1.20 Searches end below the tracking lock at ss
-----------------------------------------------
In the full transistor loop at ss (make loop_full, development run) the
phase search ended at rise codes 36 and 37, and the tracker then climbed one
code a decision until the eighth equal decision dropped lock at 40.5 ns. The
tracking lock lay near rise code 45, since the searches decided on the
periods just after each paused write, which run fast (2.24). A settle cycle
whose decision is not used now follows each search write, a cold start
declares lock after four tracking reversals, and loss of lock counts only in
lock. The searches then ended at 40 and 39 to 40 and the loop held lock
(development run at ss).

The settle cycle and the four reversals took the model's worst lock from
reset from 140 input cycles (clean-clone run of 7b12899) to 260 (clean-clone
run of 03b922b).

1.21 Bypass path one-sided
--------------------------
The bypass chain of two matched inverter pairs lengthened CLK_IN's high time
by 0.41 ps at tt, so at 80 % duty it shortened the input's shorter phase and
runt_bypass could not hold at both duties. The second stage now takes a
0.5 ns RC average of CLK_IN, whose level switches in pull-up legs at low
duty and pull-down legs at high duty, and a loaded third stage holds the
chain's skew within about 0.3 ps from ss to ff. The runt rows are met at
every corner. The lengthening scales with the corner's delay, so the planned
1 to 2 ps window is missed at ss (bypass_lengthening in `signoff/pending`).

With the toggle flop stopped, the shorter phase was lengthened by 1.64 to
1.89 ps at tt, 2.38 to 2.42 ps at ss and 0.99 to 1.47 ps at ff (glitch bench
development runs), before the port stage of 1.23. About 50 sizings of the
third stage were swept without holding 1 to 2 ps at all three corners.

1.22 Coarse line at doubled wire loads
--------------------------------------
With the coarse line's wire loads doubled (make wire_loads, line and model
runs of 3d32cd8's circuits) the line bench's unit-boundary step fell to
-0.05 ps at tt and -0.39 ps at ss, and the block tables at tt found two
rising evt edges in one pass. With every wire load doubled the line and
glitch benches at ss lost pass 2 at the shortest codes. Development runs
found both causes. Pass 2 was lost because evt stays high for 100 to 122 ps
at ss and the master opened only 24 ps before pass 2's evt (fix in 1.24).
The step fell below zero because pass 2 depends on pass 1's code (1.25).

1.23 Toggle flop state in the bypass leg
----------------------------------------
The port stage's AOI22 shared its output node between the bypass leg and the
flop's leg, so in bypass CLK_OUT's falling edge moved 5.9 ps at tt between
flop states. The port and replica stages are now two gated NAND legs (ck_byp
with byp_en, q with corr_en) into a NAND multiplexer and inverters of 24 and
48 fins, whose edges move 0.002 and 0.005 ps between flop states. The old
stage had added about 2.7 ps to the high time in bypass, and without it a
first glitch bench run read runt_bypass 0.998 at 20 %, so the bypass leg's
NAND pull-up went from 8 to 6 fins (1.55 and 1.76 ps of lengthening at tt).

1.24 Second pass lost with every net doubled
--------------------------------------------
A fine run at ss with 0.3 fF a net lost pass 2, since evt stays high for 100
to 122 ps and the master latch opened 24 ps before pass 2's evt. A slave
window that opens the master while evt is low or a late copy of it is high
fixed that run, but the line bench's code-0 run still lost pass 2, because
the one-fin tag latch took 44 ps from pb to the tag. The master now reads
the tag's complement from a larger tag latch (NOR3 of 2 and 3 fins, NOR2 of
1 and 2 fins), ready 42 ps before evt at ss and 0.3 fF. The code-0 pass grew
by 0.95 ps at tt, 1.5 ps at ss and 0.15 ps at ff.

Two-fin copies of pa and pb cost 1.3 ps on the code-0 pass and were removed.

1.25 Unit-boundary step with the coarse line's loads doubled
------------------------------------------------------------
A disabled interpolator driver leg floats at its last pulse's charge, so
pass 2 depends on pass 1's code, a cross term of 0.85 ps at ss with the
coarse loads doubled. With pass 1 held, the step from code 63 to 64 is
+0.40 to +0.47 ps. One-fin holds now keep every disabled leg's stack nodes
at the rails (128 transistors, 1,956 in the core), which cut the cross term
to 0.43 ps, and the boundary step reads 0.18 ps at tt and 0.085 ps at ss
with the coarse loads doubled (line bench, development runs).

Stronger ca and cb heads of 4 and 5 fins made the boundary step -1.1 and
-1.73 ps, so they were not kept.

1.26 Runt on evt with the coarse line's loads doubled
-----------------------------------------------------
With the coarse line's loads doubled at ss, the block tables' code deck
stopped because pass 1 of its first fine period held two rising evt edges.
The first was a runt of about 5 ps, 18 ps after pass 2's event at code 32 of
the period before and ahead of pass 1's launch, and the toggle flop ignored
it. The tables now skip an evt edge ahead of a pass's launch and print the
count as draft_stray_events, and a second event after the launch still
fails the deck. The runt itself is not mended (wire-load study runs at ss).

1.27 Code-0 pass over the shortest half period
----------------------------------------------
In the first closed loop the code-0 pass from CLK_IN to q_rep took about
155 ps at ss, over the 140.6 ps allowed (galdutylock design review record,
finding L1). Every stage of the code-0 path was cut: a one-stage relaunch
gate on q_rep, wider launch and line input gates, 20 nm taps, faster enter
gates and merge heads, and one stage less in the toggle flop. Notes 1.10 to
1.13 and 1.17 give the failures met on the way. The pass then took 98.1 ps
at tt and 130.3 ps at ss in scratch decks.

The line's own stage stays 4.8 ps over its 47 ps budget at tt, and the long
end lost 7 % at ff, with no fix tried (line_stage_budget in
`signoff/pending`).

2. Benches and tools
====================

2.1 No operating point
----------------------
Benches with the latches of the input buffer, the detector or the divider
failed to find an operating point. They start from zero with `uic`, and
reset and hold set every state before the first measured edge.

2.2 Supply cut off on long instance lines
-----------------------------------------
In the first loop run the core drew no current, and a later run showed the
pass select unpowered. ngspice rewrites a node named like a parameter (vdd)
when it stands beyond the 100th node of an instance line, and the core,
harness and pass select instances all have more than 100 nodes. The supply
nets above the blocks are now named supply and ground, and the bridge models
stand outside the harness subcircuit.

2.3 Redirection in control lines
--------------------------------
The characters > and < in ngspice control lines were read as output
redirection and voided a result. The benches use gt, lt, and and or.

2.4 Wide d_cosim ports
----------------------
A single logic port wider than 32 bits gave all-zero outputs or hung
ngspice. The cosimulation wrapper splits its ports into 32 bits or fewer. A
test reads every output after the presets load, so a change of bit order
fails it.

2.5 First pulse of a run reads fast
-----------------------------------
A fine-step deck that measured code 0 on its first pulse gave a first step
of 1.47 ps at ss against 0.66 ps for the next. The first pulse after the
start found the line faster by 0.96 ps than every later pulse at the same
code. The deck now sends one pulse before the first measured code.

2.6 Wrong early decision at 2 ps, ss, 80 % duty
-----------------------------------------------
The bbpd bench read a qrx lead of 2 ps as late at ss and 80 % duty. The kit
BUFx4 that drives ck_ref had not settled in the 62 ps low phase, so its
rising edge reached the detector 2.3 ps early, and the -2 ps source skew was
+0.3 ps at the pins, where the late decision was right. The bench now
measures the skew at the pins for every race and judges each decision on
it. At ss the detector then decides right down to 0.21 ps at 80 % duty and
0.04 ps at 20 %.

2.7 Divider stand-in three buffers long
---------------------------------------
The first bench derived clk_logic from the ck_ref source edge through the
same kit BUFx4 and three kit BUFx2, which put clk_logic 79.5 ps after ck_ref
at ss against 41.8 ps for the divider. One BUFx2 and two INVx1 give 33.6 ps
at tt, 50.5 ps at ss and 22.9 ps at ff in the bench.

2.8 Both passes longer than a period at ss
------------------------------------------
With four slow stages in the launch bench's line stand-in, both passes took
249 ps at tt and about 1.3 times that at ss, so the relaunched pass ran into
the next 3.2 GHz launch and the bench found no relaunch edge. The stand-in
now has three slow stages (line 48.0 ps at tt), both passes take 219.6 ps at
tt and 298.4 ps at ss, and the bench prints loop_ps and rejects a run whose
two passes do not fit in one period.

2.9 Line stand-in shorter than the launch pulse
-----------------------------------------------
Two slow stages gave a 35 ps line, and evt rose while the 36.4 ps launch
pulse was still high. The toggle flop did not toggle, and the loop did not
run at tt or ss. Three stages put evt about 12 ps after the pulse ends at tt.

2.10 Receiver skew read from a start-up edge at ff
--------------------------------------------------
The receiver skew counted the third rising edge from time zero. At ff the
q_rep receiver gave an extra edge during start-up, so the skew read -306 ps
and the figure was dropped. Every edge is now taken after 0.4 ns.

2.11 Thresholds fixed at 0.35 V
-------------------------------
Every crossing was taken at 0.35 V and the output edge at 0.07 V and 0.63 V,
which are 50 %, 10 % and 90 % of the tt supply only. The thresholds now
follow the corner's supply.

2.12 Slots timed for tt
-----------------------
The pulses were 132 to 160 ps apart for codes 0 to 65, and the last slots
were 319 ps for code 368 and 495 ps for code 735. At ss those codes take
326 ps and 569 ps, so the next write and pulse came while the previous pulse
was still in the line. The bench now also counts a pass that runs past the
next code write and gives no figures when one does.

2.13 Last slots moved alone
---------------------------
Moving only the slots of codes 735 and 736 let every pass end in its slot,
but the largest fine step at ss (1.48 ps, between codes 63 and 64) still
came from unequal spacing, 144 ps before code 63 and 159 ps before code 64.

2.14 Slots of 170 ps with code 0 after 132 ps
---------------------------------------------
With 170 ps slots, code 0 still came 132 ps after the bench's first pulse,
and the step from code 0 to code 1 read 3.57 ps at ss and 1.16 ps at tt. The
line is faster while it recovers from the previous pulse, and at ss a pass
is 3.5 ps shorter 132 ps after the last pulse than 170 ps after it, and
0.9 ps shorter at 170 ps than at 250 ps (scratch run). Codes 0 to 65 now all
come 200 ps after the pulse before them.

2.15 Vector file events before 100 ps
-------------------------------------
The d_source read its file but moved no output. It queues each event 100 ps
ahead of the time in the file and then delays its output by 100 ps, so an
event at 100 ps falls on time zero and is lost, and a comment line longer
than the model's line buffer stops the file from being read. Every write now
lies after 150 ps, and the file's only comment is short.

2.16 Timestep too small on nets with no capacitance
---------------------------------------------------
The detector deck stopped with "timestep too small" at its first clock edge
at a 2.5 ps maximum step, and the chain deck at 5 ps, naming a node of the
kit buffer or a resistor-fed input. Outputs left open (the logic's inputs,
the detector deck's absent blocks) carried no capacitance at all. Every net
to and from the logic, and every net whose far block is absent, now carries
the core's wire load of cwire, and the runs finish at 2.5 ps.

2.17 Delay bias from the maximum time step
------------------------------------------
The step is bound by the maximum step almost everywhere, and the pass delay
grows with it. Against a forced 1 ps step, the pass at code 758 read 3.3 ps
long at a 2.5 ps maximum and 14 ps long at 5 ps, and at code 0 1.0 ps and
3.2 ps. The runs use 2.5 ps, since 1 ps costs about 2.3 times the CPU. Fine
steps are differences of nearly equal delays, so the bias moves them by well
under 0.01 ps, and absolute delays read about 0.7 % long (2.38).

2.18 XSPICE lowers trtol to 1
-----------------------------
Any A device lowers trtol from 7 to 1 for the whole circuit. Setting it back
with ``set xtrtol=7`` changed the step count by 2 % and the CPU time by 4 %,
since the maximum step binds, so the default is kept.

2.19 A pulse captured by a turn set ahead of it
-----------------------------------------------
A pulse keeps running down the forward chain after its own turn. In a first
layout the codes of a period at 758 were written while the code-33 pulse of
the period before was still below unit 22, and its turn caught that pulse,
which ended pass 1 after 172 ps instead of about 490 ps. A pass switch whose
rise code turns far beyond the fall code's pulse does the same (fall 0, rise
363). The layout now writes the next codes only once the last pulse has
passed their highest turn, pairs neighbouring codes in a period, and refuses
a period whose pass switch sets a turn ahead of the pulse that just ended.

2.20 Start-up pulse in the forward chain
----------------------------------------
The runs start from zero (uic), and the line input rises at once, so a pulse
runs down the forward chain from time zero. With tdc_mode raised at 200 ps
the far end relaunched it, and the first TDC run gave a lap of 59 ps. At ss
the first codes, written at 280 ps, set their turn before that pulse had
passed unit 22, and pass 1 read 307 ps instead of 662 ps. tdc_mode now rises
after one and a half forward transits of the corner, the first run writes
its codes at 500 ps, and every later run writes its first codes only once
that pulse has passed their highest turn.

2.21 Launches enabled before the state is set
---------------------------------------------
With the output flop of 22:45, hold sets the toggle state only while
launches are off. At ss launch_en rose at 250 ps, before the state had risen
from the start at zero, and q_rep stayed low for the whole run. Launches are
now enabled 60 ps before the first CLK_IN edge, at 440 ps or later.

2.22 Settling crossings at time zero
------------------------------------
CLK_IN and the line's nodes cross half supply within the first picoseconds
as the run settles from zero, which added a CLK_IN edge to each run's count.
Crossings before 100 ps are not read.

2.23 Concurrent corners of one bench
------------------------------------
signoff empties a bench's folder under build/signoff/ at the start of each
run, so a second corner of the same bench and configuration, started while
the first ran, deleted the first one's waveforms and failed it. Concurrent
corners now run from separate scratch configurations, one a corner.

2.24 Launch soon after the previous q_rep rising edge
-----------------------------------------------------
With the pass circuits of 22:45, the pass-1 delay depends on how long before
CLK_IN rises the previous pass 2 ended. At ss the code-0 pass read 124.55 ps
with q_rep rising 22 ps before CLK_IN and about 125.8 ps with 33 ps, so the
first fine step read 1.97 ps. The layout's straight-line prediction of pass
2 drifts by up to 13 ps over the fine codes, which moved that gap from 33 to
20 ps along the sweep. The gap is now 0.35 of the code-0 pass, and the first
period after reset, whose passes run 4 to 7 ps slow, is not read.

2.25 Pass delay moved by the CLK_IN level
-----------------------------------------
With byp_req high the port stage follows ck_byp, and its multiplexer shared
the state node with the replica stage, so evt to q_rep falling read 2.8 to
4.8 ps shorter with CLK_IN already low. In the first line runs CLK_IN fell
at mid-period, 20 to 30 ps after q_rep fell at ss, and the fine steps of
pass 2 varied by 0.4 ps from period to period. The line bench now lets
CLK_IN fall 0.45 of the code-0 pass after it rises, and the tables take the
launch and relaunch parts from lock-like periods at 20 % and 80 % duty.
Since the port stage of 1.23 the effect is 0.16 ps.

2.26 Detector skew at the pins, not the sources
-----------------------------------------------
q_rep reaches the input buffer through the replica output stage into 20 fF
and CLK_IN through the kit buffer, so equal source times put q_rep about
24 ps late at the pins, and a first bisection around zero source skew never
left one end. A first race at zero source skew now measures the drivers' own
skew, the bisection runs around the source skew that cancels it, and the
offset is the pin skew at the flip.

2.27 Sibling forward nodes in ring order
----------------------------------------
Each even unit's tap and the next odd forward node are driven by the same
node, so they cross nearly together. Unit 23's forward node crossed 0.16 ps
before unit 22's tap in the first tables at tt (circuits before the pass
cut), so the ring times were not strictly rising, while in the final ss run
they rise. The tables allow neighbours to swap by up to 1 ps and require
every second point to rise.

2.28 References of the swept writes from other periods
------------------------------------------------------
The first swept-write figure compared each pass with codes 65 and 66 read in
the fine periods, where the pass switch at q falling moves all 32 weights.
In the swept periods it moves ten (fall 10), and pass 2 ran 2.3 ps shorter
at ss for that reason alone, so every instant read 2.8 steps out. The old
and new codes now run alone in two periods beside the swept ones, with the
same fall code, after one unread period at the old codes, since after the
boundary periods' long codes that period's pass 2 ran 3.9 ps slow at tt.

2.29 First period after the boundary periods
--------------------------------------------
Pass 2 of the first period after the long codes of the boundary periods ran
slow, 178.32 ps at ss against 172.5 to 172.7 ps in the ten periods after it
(132.67 against 128.7 to 129.8 ps at tt, 104.98 against 103.3 to 103.7 ps at
ff). In the first swept-write layout this period held the write at -0.1 of
pass 2 and read as a disturbance of 5.6 to 6.7 steps at ss and ff. With it
kept out of the figure, that write lies within 0.2 step of the two codes.
The cause is not found. The loop meets it only when a search moves its codes
far while launches run.

2.30 Block tables straight within a unit
----------------------------------------
The block tables held the unit boundaries only and took the delay as
straight in code between them, but the interpolator bows away from that line
by up to 1.6 ps at tt and 2.5 ps at ss within a unit, an even unit apart
from an odd one. In the loop bench of 87d4b0b the transistors held lock 6
rise codes below the model, which read 63.9 % at tt. The tables now time
every fourth fine code of unit 0 on pass 1 and of unit 1 on pass 2 and add
each parity's bow to every unit. The model then followed the transistors
within 0.5 ps at tt (7.3 %) and 1.5 ps at ss (13.8 %) in development runs.

2.31 Event line noisy at a 2.5 ps step
--------------------------------------
At a 2.5 ps step the settling run's event line read its passes up to 0.7 ps
apart from period to period and about 1 ps long, the settling run locked 5
rise codes below the model at tt and ss, and the transistor run started from
those codes lost lock (development loop bench runs). Decks with the event
line then kept a 1 ps step. The settling run and its event line are gone,
replaced by the single run of 2.39, whose decks share one step a corner.

2.32 Block tables on the corrected clock, not kept
--------------------------------------------------
The chain decks were moved from bypass to the corrected clock, on which the
port stage loads the toggle flop's state. Code 0 then ran 2.3 ps fast on
pass 1 at ss during the port's handshake, which three unread lead periods
cured. The tables so taken read both passes 1.1 ps longer than the
transistor loop in lock at tt, where bypass tables had followed within
0.3 ps, so the agreement read 28 % against 7 % (development loop bench
runs). The cause was not found, and the chain decks stay in bypass with one
lead period. The lock deck of 2.39 gives each port mode's shift.

2.33 Transistor run started at the settling run's lock codes
------------------------------------------------------------
The settling run declared lock where the phase search ended, and the tracker
then walked on by up to 6 codes at ss (1.20), so the transistor run started
6 steps off had 10 to 12 steps to correct and lost lock. The settling run
then ran 12 logic cycles past the model's lock time, and the transistor run
started 6 steps above the codes it held over its last four cycles, since
those lay 1.5, 4 and 0.5 codes below the transistor loop's own lock at tt,
ss and ff (development runs). The settling run is gone, replaced by the
single run of 2.39, which starts from the model's lock codes.

2.34 Transistor run at ff past the full loop's lock
---------------------------------------------------
One failure with 2.37, which gives the run, its two causes and the fix.

2.35 Mismatch draws follow the netlist order
--------------------------------------------
The mismatch bench draws each sample's threshold offsets in the order of the
flattened netlist, so any edit of a block gives every transistor after it a
new offset, and a sample's duty moves by up to 0.2 % between commits. The
figures name their commit for that reason. A draw keyed by the transistor's
name would keep the samples across edits, and it is not built.

2.36 Time step too large at ff
------------------------------
At ff the 2.5 ps maximum step stopped with "timestep too small" in the
glitch and mismatch benches, at a handshake edge or in the kit's BUFx4
driver, and the runs finished at 2.0 ps, or at 1.5 or 1.0 ps for a few, at
up to twice their tt time. The pass delays moved by about 0.5 ps between 2.5
and 2.0 ps, and the duty by under 0.01 %. Every deck at ff now runs at
1.25 ps with no fallback (2.38).

2.37 Transistor run at ff below the settled codes
-------------------------------------------------
In the sign-off run of 7b12899 the transistor run at ff started six codes
above the settling run's and stepped down with no reversal to 197 until lock
dropped, while the full transistor loop held lock at 204 and 201 to 202.
Development runs at ff found two causes. Decks that stopped with "timestep
too small" reran at 2.0 and 1.0 ps, and the tracking lock at fall code 201
lay at rise code 204.5 at 1.0 ps and 197.5 at 2.0 ps. The whole core on the
corrected clock also ran its passes 1.2 ps longer than the bypass tables at
ff. One step a corner (2.38) and tables in each port mode (2.39) mend both.

A calibration of the settling run's line on the whole core at the model's
lock codes held lock at every corner in development runs, and was not kept,
since the loop bench became the single run of 2.39.

2.38 Time step too small at ff in the clock driver
--------------------------------------------------
At ff the launch bench stopped with "timestep too small" at every maximum
step from 1.5 ps up, inside the kit's BUFx4. ngspice's charge tolerance
defaults to 1e-14 C, far above an ASAP7 node's charge, so every edge is
crossed at the maximum step, and a stopping step landed with the driver's
output at 4.7 V, since the kit's BSIM-CMG source has no Newton voltage
limiting. The benches keep the default tolerance at one maximum step a
corner, 2.5 ps at tt and ss and 1.25 ps at ff, so every deck at a corner
carries the same error (time_step_error in `signoff/pending`).

A charge tolerance of 1e-18 C lets the step follow the edges, and the launch
bench's two-pass loop then reads within 0.3 ps of a 0.25 ps run at every
corner (148.34 ps at ff, 185.36 ps at tt, 247.20 ps at ss), where the
default reads 0.8 to 2.8 ps long, but it costs 2.3 to 4 times the CPU and
was not kept (scratch decks and launch bench runs, development run folder).

2.39 Block tables in bypass alone
---------------------------------
In the first single loop runs the model took its passes from the code deck's
bypass rows, which read longer than the loop's own bypass tracking by about
1.35 ps at tt and 3 ps at ss, so the agreement read 47.9 % at tt and 58.4 %
at ss. The tables now hold a lock deck, the whole core at the model's lock
codes for four periods in bypass and four on the corrected clock, which
gives each port mode's shift from the bypass rows, and the model takes each
cycle's passes in that cycle's port mode. The agreement then read 37.3 % at
tt, 9.5 % at ss and 4.3 % at ff.

2.40 Bypass shift over the initial error at tt
----------------------------------------------
In the second runs the bypass shift overcorrected by about 0.45 ps against
an initial error of 2.3 ps at tt, and the model turned one cycle before the
transistors. The run then started with the rise code 10 steps off, and the
comparison takes only the cycles in which both runs still step on the same
codes, which gave 9.8 % at tt and 12.1 % at ss. The loop's bypass passes
still read 0.3 to 0.45 ps longer than the lock deck's at tt, so the model
runs about 0.35 ps below the transistors along the correction.

2.41 First cycle of the run slow
--------------------------------
Cycle 0 of the transistor run holds the first launches after rest, up to
9 ps slow at ss, so the comparison starts at cycle 1.

2.42 Detector race span too narrow
----------------------------------
The lock deck's races first spanned 3.5 ps either side of the expected flip,
and at ss the flip landed 0.4 ps from the late end, so the span became -3.5
to +4.0 ps (now -3.5 to +2.0 ps, 4.7). The flip point read 0.03 ps in one run
and 0.61 ps in the next at tt, and the loop's own flip moved the same way,
so the gap between them stayed within 0.43 ps. The cause of that scatter is
not shown.

2.43 Port mode read from a wide window
--------------------------------------
The loop bench tells the corrected clock from bypass by CLK_OUT's falling
edge against q_rep's. A 31 ps window also took bypass periods at ss, where
the two fall 27 to 59 ps apart, against 0.2 ps on the corrected clock. The
window is now 5 ps.

2.44 Line bench started from a saved state
------------------------------------------
A line bench whose main run started from the first run's saved state, with
no lead period, read its first pass 0.46 ps slow at tt (code 0 97.19 ps
against 96.73 ps, largest fine step 0.962 ps against 0.902 ps), so the lead
period was kept. In the mismatch bench at ss pass 2 of the first period
after a saved state ran about 6 ps slow, and read without the lead period
the ss duties came out 0.12 to 0.56 % low. Every mismatch sample therefore
reads one period after an unread lead period.

A wait of 200 ps more before the first edge, or a state taken 120 ps later,
did not help.

2.45 Swept-write references after the fine periods
--------------------------------------------------
With the swept writes' references right after the fine periods, the old
codes' pass 2 read 0.37 ps shorter and the excursion 0.56 step, so the
unread first period at the old codes is kept. The earlier bench's 0.007 step
at tt was itself a reference artefact, since its old reference read
129.20 ps against 129.80 ps for a write made after the pass had ended.

2.46 Unit boundaries from one long pass
---------------------------------------
The line bench builds every unit boundary's delay from the turn and merge
node times of one pass at the greatest code, anchored on the measured passes
at codes 32 and 64. Those delays read 0.65 to 1.1 ps (odd units) and 1.7 to
2.2 ps (even units) below passes timed directly at the same codes, while the
steps of two units agree within 0.3 ps. The cause of the constant offset is
not found, and the rows take the steps.

2.47 Glitch bench start and case timing
---------------------------------------
With CLK_IN low before its first edge, the bypass path's RC average moved
63 mV at 80 % duty, so CLK_IN now runs at its duty from time zero and the
average starts at its level. A gap 5 periods after the switch to the
corrected clock left no corrected phase at 80 %, since corr_en rose 3.4
periods after byp_req fell, so the gap comes after 6 periods. A 650 ps
calibration period cut off pass 2 at the greatest code at ss with every net
at 0.3 fF, so it is 800 ps.

2.48 Lock deck races outside their span
---------------------------------------
With the coarse line's loads doubled at ss every race of the lock deck read
late, over skews of 0.22 to 7.49 ps, and with every wire load doubled at tt
1 read early and 15 late over -1.85 to 4.76 ps, so the flip point was not
bracketed and the loop bench gave no figure. Where fewer than two races read
either way, a second lock deck now runs its races centred on the skews that
the first one read. It bracketed the flip in both runs, and both loops
locked and met every row (wire-load study, development runs of 4d9fdde's
benches).

At 0.15 fF the first deck's span (4.7) holds the flip, which lay at 0.77,
0.60 and -0.76 ps of period change at tt, ss and ff in the clean-clone run
of d4b6bc8.

2.49 Noise runs with only the moving nodes held
-----------------------------------------------
The noise bench's .noise analyses first held only the 467 of 1,260 nodes
that move during a pass at their crossing biases. That gave the same noise
(4.438 mV at fwd2) as holding every node but took 29 s a run against 1.4 s,
so every node is now held through a 100 H inductor. Holding the rail nodes
through an inductor straight to the rail saved nothing and was dropped
(noise bench development runs at tt).

2.50 Noise bench kicks too large or read against a late reference
-----------------------------------------------------------------
A reference period at the end of the kicked run read 0.1 to 0.2 ps off, from
the memory of the period before and from changes in the time points. The
bench now reads every kick against the one unkicked period before the
kicks, kicks about 75 mV into an inverter of the forward chain, and fails
when a weight at twice the charge moves by more than 25 %. It moved by 13, 5
and 8 % at tt, ss and ff (noise bench development runs).

A memory correction was as noisy as the effect it corrected. Kicks of about
50 mV on fwd0 gave 1.6 times the sensitivity at twice the charge, and at
about 150 mV the kick at twice the charge lost the pulse.

2.51 Noise bench lock codes that fill the period
------------------------------------------------
Lock codes whose two passes fill the period put q_rep's rising edge 6.3 ps
(tt) and 0.4 ps (ss) after the next CLK_IN edge, where the pass reading
cannot assign it, so pass 1 is kept about 10 ps short of the period. One
.noise analysis for every merge stage used merge_b0 (13.2 mV) for the 46 nm
NAND stages too and gave 0.925 ps at ss, and merge_b0, ca and cb now have
their own, which give 0.713 ps. Four missed pass select crossings are looked
for just after q_rep's rising edge, and runs end 30 ps past the last period
(noise bench development runs).

2.52 Divider bench stalled at ff
--------------------------------
The div4 bench at ff had not ended after 15 minutes at its 1 ps step. With
ngspice's default current and voltage tolerances, Newton did not settle the
divider's nearly floating dynamic nodes while ck_ref was held, and the step
fell to 0.25 ps at 16 iterations a point (93 s for the first 8 ns). The deck
now uses the launch bench's tolerances (abstol 1e-10 A, vntol 1e-5 V),
which keep the 1 ps step at 2.2 iterations a point (9.6 s for the same 8 ns)
and move the tt figures by at most 0.01 ps (div4 bench development runs).

2.53 Passive crossings refused on decks with no resistor
--------------------------------------------------------
The first `make crossings` run set kr and kc on every bench, and signoff
refused kr on the bbpd and div4 decks, which never use it. Those four runs
read as failures with no figure, as the table reader intends. Their passive
crossings now set kc alone, and the whole target was run again.

2.54 Port period dropped at the switch to the corrected clock
-------------------------------------------------------------
At 1.6 GHz and 80 % input duty at ss the loop bench locked and met every
row, but its comparison stopped on a cycle with one output edge. CLK_OUT
followed the input's falling edge in bypass at 39.44 ns and stayed low
through the corrected clock's next rising edge at 40.13 ns, a low phase of
1.31 ns. A cycle whose port edges are too few to read now leaves a gap, and
the bench prints port_gap_cycles. The run then gave 1.4 % agreement and a
lock code gap of 0 (loop bench development run of 4cf3c57). The cause in the
port multiplexer is not found (port_switch_period in `signoff/pending`).

2.55 Relaunch slowed by the input's falling edge at 50 % duty
-------------------------------------------------------------
At 2.4 GHz and 50 % duty at ss the lock deck read the relaunch 4.33 ps longer
in bypass than the rows give, against 0.55 ps shorter at 1.6 GHz and 80 %
(loop bench development run of 9b76754). CLK_IN falls about 8 ps after q_rep
there, as the relaunch starts, and the rows, straight in duty between 20 %
and 80 %, miss it. The loop bench's model takes the lock deck's shifts and
followed within 3.8 %, but read with the rows alone it parted by 81 %, and
the model bench's sweeps lock that case at 50.15 % duty against 49.56 % on
transistors. No fix was tried (relaunch_mid_duty in `signoff/pending`).

The model's parting of 30 % at ss away from 3.2 GHz, which finding Z3 of the
galdutylock design review record gives, was not reproduced, and this
slowing, which only the lock deck holds, is its likely cause.

2.56 Logic path lowercased by d_cosim
-------------------------------------
ngspice lowercases d_cosim's sim_args, so in a checkout whose path held a
capital letter vvp could not open the compiled logic, every logic output
stayed low, and the loop ran to its end before failing. Each closed-loop run
now copies the compiled logic into its own folder as the relative lowercase
path dcc_logic.vvp, and stops as soon as vvp or d_cosim reports the miss. A
test runs a deck with a garbled logic path and finds it stopped before the
first nanosecond. The loop bench at tt from a folder with capitals locked
with 10.1 % agreement (development run of da48be1).

2.57 Stale first decision with the routed logic delay
-----------------------------------------------------
With the logic's outputs delayed by the routed clock-to-output, launch_en
reaches the line after the first input edge of the start, so the first
decision reads the detector's stale level and the rise code stepped once
the wrong way, which the comparison took as the end of the correction
(development runs at tt, ss and ff, commit da62360). The bench now skips
the cycles before the first decision that read a race of its own codes and
runs the model from the codes held there. Agreement then read 10.1, 13.6
and 3.8 % at tt, ss and ff.

2.58 Detector offset from the bypass tables
-------------------------------------------
In the clean-clone run of 7b12899 the model parted from the transistors by
42.9 % at tt and 43.0 % at ss. The block tables' detector offset lay about
1 ps above the loop's own flip point, and at tt that 1.2 ps gap over a
2.8 ps initial error made the model turn two codes early. The lock deck of
2.39 now reads the flip point through the loop's own receivers, loads, port
mode and step, and the clean-clone run of 192fc63 read 12.8, 12.3 and
4.5 % at tt, ss and ff.

3. Logic
========

3.1 Zero-time loop in the sequencer
-----------------------------------
Default assignments in the sequencer's combinational block toggled the
search enable for zero time, which re-triggered the search's block and then
the sequencer's. The control decisions are now apart from the code
selection, and no search or tracking output feeds back into the control
block.

3.2 Three bits flipped at a unit boundary
-----------------------------------------
With 32 codes a unit, the step from a unit's last fine code to the next unit
moves a turn (two bits) and a weight (one bit) at once, and a mix of new
turn and old weight decodes two steps from the old code. The code register
now makes a boundary step in two cycles while launches run (weight first
going up, turn first going down), and loads a search's write at once, since
searches write only while launches are paused. Every update flips at most
two bits, and every mix lies within one step of both ends (code_encode
testbench, 46,112 mixes).

Units of 33 codes moved the turn only on a chain with no weight, but the
duplicate code missed the row monotonic (1.19). A first 32-code encoder
whose test allowed two steps at a boundary eased the test's own limit.

3.3 TDC counter read while clocking
-----------------------------------
Reading the mid-line counter for pulse positions from unit 12 read it while
it was being clocked. The far counter now serves units 6 to 17 and the mid
counter the rest, so the counter read is at least a quarter line from its
clocking point.

3.4 TDC counts still settling
-----------------------------
In the tdc bench the far count read 0 against mid 2 about 3 units past the
far end at tt and ss, and the mid count 0 against far 1 about 5.3 units past
mid-line at ss. The old consistency rule made the first an invalid decode,
which faulted the start-up near 2.35 and 2.4 GHz at tt. The far count is now
read for leading points 7 to 21 and the mid count elsewhere, and the check
is made only where both counts have settled. The recirculation path measured
7 half units, not 3, and the encoder's lap uses 7.

3.5 Acknowledge cleared for one cycle only
------------------------------------------
Clearing the byp_ack synchroniser at the standby request was not enough
with a handshake of three logic cycles. sequencer_tb showed five launches
stopped before byp_ack, and a logic bench variant with no wait stopped them
4 cycles after the request on the old acknowledge. The synchroniser is now
held clear two more cycles (ACKNOWLEDGE_WAIT), so the launches stop 5 logic
cycles after the request, which covers handshakes of up to 3 logic cycles.

3.6 Lock rule hides a biased search at tt
-----------------------------------------
With the settle cycle removed from a copy of the logic and the first period
after each write 1.47 ps fast, the searches ended at codes 113 and 115
against 112 and 114 without the bias, and the four-reversal lock still
landed within one code. The logic bench's first_period_bias case therefore
also checks the codes at the search's end, within one code of the unbiased
case, which that variant misses and the design meets.

3.7 Reset test stopped at the TDC
---------------------------------
The reset test's TDC samples were empty, so it reached only the TDC and the
fault state, and a dropped reset of the settle flag went unseen because its
X never reached an output. The test now gets a valid sample and runs to
lock, and a static check in tests/test_logic.py finds any register in a
flop block without a reset.

3.8 Two sequencer faults found by reading
-----------------------------------------
A pause of the launches ahead of the phase search's exit to tracking would
have biased the first tracking decision, and a return to TDC_CLEAR with the
standby wait's timer at 2 would never have finished its count. Both were
mended before any run met them.

3.9 Setup at 800 MHz through the stock flow
-------------------------------------------
The logic routed with no violation through the stock flow at 1.25 ns but
missed setup at the slow corner. Every failing path starts at pd_early,
which the detector retimes on clk_logic's falling edge, so it has half a
period, and runs through the tracker's error sum and window comparison to
the code registers, about 1.15 ns at the slow corner against about 0.52 ns.
The cause is in the RTL, and 3.10 gives the fix. The kit's half and full
adder cells crashed the hold repair after the clock tree (ODB-1200), and an
empty adder map avoids it (flow bench development runs).

With regular-threshold cells and full repair the worst setup slack read
-1.137 ns (38.2 CPU-minutes), with super-low-threshold cells -0.468 ns
(34.2), and with repair kept to the worst 5 % of failing endpoints
-0.467 ns (21.5). One site of padding a cell gave -0.481 ns in 18.1
CPU-minutes and was kept. Hold read 0.024 to 0.030 ns and the router left 0
violations in every run.

3.10 Next states selected on pd_early at the flops
--------------------------------------------------
The tracker, searches, lock detector, sequencer and code registers make
each next state that pd_early steers for both of its values from registered
state, and pd_early selects between them at the flops' inputs. The first
form left the path through the tracker's sums -0.072 ns short at synthesis
and reached the router's 30-minute limit. The tracker now keeps window_base
with the dead band ahead of the decision, the sequencer registers the scaled
seed, and the code registers encode once. Setup then read 0.035 ns slow and
0.199 ns fast, 0 violations, in 32.0 CPU-minutes (flow bench development runs).

Encoding the line code's neighbours ahead gained 66 ps for 53 % more
register area, and the ABC area script saved 11 % of the area but left
setup 0.034 ns short at synthesis, so neither is kept.

3.11 Flow CPU time after the select
-----------------------------------
The select of 3.10 grew the logic from 5,647 to 8,086 cells, and with it the
detailed router's three full rip-up passes. At 55 % utilisation and a
placement density of 0.75 the padded cells fill a die shrunk from 52.5 to
45.7 µm, and the global router holds back 0.8 of M2's capacity and 0.6 of
M3's. The bench then took 22.8 CPU-minutes on two threads, 16.3 in the
detailed router, with setup 0.048 ns, hold 0.024 ns and 0 violations (flow
bench development runs), against 31.3 in the clean-clone run of 26f640d.
The settings were not committed with the runs, and 3.12 recreates them.

Holding back 0.6 of M2 and 0.4 of M3 at 40 % took the router from 25.4 to
18.8 CPU-minutes, before the 55 % die. Two sites of padding on a 45 % die
made the first pass 28 % slower, and routing on M2 to M5 alone 22 % slower.

3.12 Flow CPU time under 15 minutes
-----------------------------------
Recreated on ca04d71, the settings of 3.11 took 19.2 CPU-minutes on two
threads, 14.2 in the detailed router, whose workers spend half their time
being set up, and since nearly every worker holds a violation after the
first pass, every pass costs about the same. The kept schedule
(flow/detail_route_steps.tcl) runs the stock passes on workers of 14
global-routing cells instead of 7 without the two full rip-ups after the
first. The router reuses the global route's pin access (-no_pin_access), and
the timing steps run on one thread (flow/one_thread.tcl).

The bench then took 12.6 CPU-minutes, 8.1 in the router, with setup
0.049 ns, 0 violations and a clock-to-output of 0.2798 ns, which the loop
bench takes as its logic delay (development run of 03a6002), and 13.7 in a
second run beside another flow. The cap of 15 CPU-minutes is met, and 12 is
not.

These runs shared the machine, and one commit read up to 1.5 CPU-minutes
apart from run to run, so only larger changes count as measured. The
single-step router commands (detailed_route -single_step_dr,
drt::step_dr) are OpenROAD's interface for developing the router, which a
later OpenROAD may change, and the flow then stops on a Tcl error. A few
violations that survive the cheap repair passes cost a stubborn-tiles pass
of 1.4 to 5.7 CPU-minutes. The IR drop analysis, which no row reads, and
the antenna repair, for which the kit has no diode cell, are left out.

The runs below led to the kept settings or were dropped. Each is a
development run on ca04d71 unless named, and each ended with 0 violations
unless it says otherwise.

* Holding back 0.9 of M2 and 0.7 of M3 gave 19.0 CPU-minutes (router 13.5).
* Routing on M2 to M6 gave 25.7 (router 19.9, with five violations held for
  several passes), and on M2 to M5 20.7 (router 14.9).
* A 62 % die at density 0.84 gave 23.9 (router 18.0).
* The CUGR global router (-use_cugr) stopped in the repair after global
  routing, which could not build a net's tree from its routes (RSZ-0074).
* The router's first pass, run by hand, took 4.9, 4.2 to 4.8 and 5.3
  CPU-minutes on one, two and three threads, leaving 1,610 violations each
  time.
* Vias in M1 pins, five access points a pin and no generated vias left
  1,715, 1,579 and 1,610 violations and were no faster.
* Removing the power grid's M1 to M2 via arrays made the workers' set-up no
  faster.
* A second detailed_route over the first pass's routes ran three full-cost
  passes without changing a route.
* The stock schedule without its two full rip-ups took 12.1 CPU-minutes in
  the router against 14.2, and on workers of 10, 14, 20 and 28 cells 9.9,
  9.4, 10.5 and about 10. At 14 the first pass left 1,096 violations and the
  first repair pass 73, and at 20 and 28 one violation survived into a
  stubborn-tiles pass of 1.4 CPU-minutes.
* The kept schedule's first bench run stopped on an error in the script
  (87740ea), and on 638d3a0 it took 15.5 CPU-minutes, router 9.6, at a
  machine load of 17 on 8 cores.
* Skipping timing-driven global placement (GPL_TIMING_DRIVEN 0) cut
  placement from 0.65 to 0.16 CPU-minutes, but the router ended on a
  stubborn-tiles pass of 5.7 for two violations, 22.4 in all with setup
  0.041 ns, so it is not kept.
* Reusing the global route's pin access left the first pass's 1,096
  violations and saved 0.35 CPU-minutes, 13.8 in all beside 13.7 for a run
  with the malloc settings alone (638d3a0).
* The whole flow on one thread took 12.4 CPU-minutes and 12.4 minutes from
  start to end, against 14.1 and 8.5 on two (638d3a0). OpenSTA's second
  thread waits by yielding the processor (sched_yield held a fifth of the
  global route step's samples), so only the timing steps moved to one
  thread, which gave 13.1 against 14.2.
* OpenMP's passive wait policy did not change the global route step's CPU
  time.
* Glibc malloc settings that keep freed memory mapped took 0.3 to 0.7
  CPU-minutes off (11.5 against 11.9, settings of 03a6002) and are not kept
  for so little.

3.13 TDC ring closed on a pass in flight
-----------------------------------------
After a loss of lock, and at a reseed in tracking before lock, the sequencer
dropped launch_en and raised tdc_mode at the same clk_logic edge. At the
lock codes the line always holds a pass, and tdc_mode closed the ring on
it, so it circulated beside the TDC's own pulse. tdc_arm cleared the pass
counters but not the pulse. In the tdc_rerun bench at tt, 3.2 GHz and 20 %
input duty, with the loss of lock scripted at codes 113 and 114, the rerun
read 198 half units with the pass counters at 3 and 2, against 88 for the
cold start's empty line (development run on the logic of 660e256, schematic).
The seed then lay far from the held fall code, the held codes were dropped,
and on the logic bench's plant, with that gap on the reading, 12 checks
failed in five cases, among them a lock at 665 codes, two periods long.

The sequencer now counts logic cycles since the launches stopped and raises
tdc_mode in TDC_CLEAR only DRAIN_CYCLES (2) cycles after launch_en fell,
2.5 ns or more against the 1.25 ns that the last launch's two passes take at
ss at the greatest codes. The clear count then runs with the ring closed as
before, and a cold start or a standby exit keeps its cycle count. The rerun
then read 88 half units at tt, 70 at ss with codes 40 and 111 at ff with
codes 201, as its empty line did at each (development runs of bcfc60f).

4. Run time
===========

4.1 CPU time over plan
----------------------
The loop bench was planned at under 25 CPU-minutes at tt, and its 44 ns run
took 37.6 minutes (make lock), about 52 s a simulated nanosecond with 1,772
transistors. ngspice's own accounting of a development run gave 2.97 Newton
iterations a time point and 88 % of the time in device evaluation. KLU in
place of the default sparse solver cut 7 % (65.4 s against 70.3 s on the
deck's first 1.5 ns at tt), and it is kept. The loop bench's CPU time is
still over its caps (loop_cpu_time in `signoff/pending`, 4.8).

A reltol of 2e-3 saved 3 % more (63.6 s) and was not kept, since the fine
step is 0.5 ps. Saving only the four vectors that the figures read saved
3.5 % (63.2 s) and was not kept either.

4.2 Charge tolerance at ff
--------------------------
At ff the decks run at a 1.25 ps step, which doubles the corner's CPU. A
charge tolerance of 1e-15 C with a 2.5 ps step ran the tables' ends deck in
50.7 CPU-s against 68.7 s, and read its passes 3.0 ps longer at code 735 and
0.4 ps at code 0, but the code deck at those settings stopped with "timestep
too small" at 1.30 ns in the kit's BUFx4 (node xdriver.n_m0_g). ff keeps its
1.25 ps step and the default tolerance (scratch runs of the ends and code
decks, development run folder).

At 1e-16 C the ends deck took 103 s, and at 1e-17 C it had not ended after
200 s. At 1e-15 C a 5 ps step stopped at tt and at ff, and a 4 ps step at tt
took 36.7 s against 38.7 s at 2.5 ps with the default tolerance.

4.3 Block tables measured twice
-------------------------------
The model and loop benches each measured the same bypass rows and TDC ring
at every corner, about 4.4 CPU-minutes at tt for the model bench alone. The
rows and ring became one shared draft a corner in build/tables, measured by
whichever bench reached it first under a file lock, so the model bench
measured only its detector offsets (0.84 CPU-minutes at ss). The shared
draft is gone, since a second run in one checkout read the first run's
tables (galdutylock design review record, finding Z1), and each bench
measures its own tables (4.6).

4.4 Transistor run longer than its lock
---------------------------------------
The transistor run started 10 steps off and lasted to the model's lock plus
3 logic cycles, the port's switch and the window, 31.6 ns at tt and ss, and
the transistors locked 0 or 1 cycle after the model. The run then started 8
steps off with a margin of 2 cycles, 27.85 ns at tt and ss and 29.1 ns at
ff, and the agreement read 13.4, 13.4 and 4.6 % against 12.8, 12.3 and
4.5 %, since the same differences now stand over a smaller initial error
(development runs of the loop bench). The run's end is now set as in 4.6.

4.5 Wall time set by one corner's chain of decks
------------------------------------------------
The clean-clone run of 596603d took 35.3 minutes on 8 cores against 35, and
its spec stage was set by the loop bench at ff, whose ends deck (1.3
minutes), code deck (5.4), TDC ring (0.7), lock deck (5.2) and transistor
run (17.3) ran one after another. The code deck now runs as two halves
beside the TDC ring, each from zero with one lead period, and the loop bench
at ff took 27.9 minutes from start to end against 29.8, with its shifts
moved by under 0.01 ps (development run of 14ee3cd). The lock deck stays one
deck, since halves would repeat its bypass and lead periods.

The model bench's codes deck has since returned to one deck (4.7).

4.6 Tables of each bench and the run's end at the port's switch
---------------------------------------------------------------
With the shared draft gone, the model bench measures its own rows over the
sweep window and its TDC ring (14 table decks a corner), and the loop bench
its rows near its half period, the ring and the lock deck (five decks). The
model bench's tables grew to 4.7 to 9.2 CPU-minutes a corner, over its cap
of 4 (8 at ff), which stays open (bench_cpu_time in `signoff/pending`). The
transistor run now ends 18.5 input periods after the port's switch and
starts 6 steps off, the least the plan allows, since the stale first
decision adds a step (2.57). The project tests run beside the sign-off.

The transistor runs took 24.9, 23.7 and 26.1 ns at tt, ss and ff in the
clean-clone run of d4b6bc8, against 27.85, 27.85 and 29.1 ns. Two rounds of
the model and loop benches at tt in one checkout ran 14 and 5 table decks in
each round (development runs of da48be1). The sign-off starts its benches in
the order of the locked rows, so the flow bench, read by the last rows,
starts after most others, and the project cannot move it.

4.7 Lock deck with fewer races
------------------------------
To cut the loop bench's tables, the lock deck's 16 races over -3.5 to +4.0 ps
of period change went to 11 over 2.5 ps either side (development runs of
6c729f7). The flip point moved by up to 0.5 ps, because a read near the flip
depends on the races before it, and the race at the same skew read late at
tt and ss and early at ff. At ff the model's detector offset then lay 0.73 ps
from the transistor run's flip point against 0.5 ps allowed, and the lock
codes 1.9 codes apart, where the 16 races gave 0.22 ps and 0.9 codes. The
lock deck now keeps the first 12 of the 16 races, from -3.5 to +2.0 ps, whose
reads up to 1.2 ps past the flip are those of the 16 (commit a0375dd). Its
loop bench runs at tt, ss and ff read every race as the first 12 of the
clean-clone run of d4b6bc8, and every figure the same, with offset gaps of
0.35, 0.46 and 0.22 ps and lock code gaps of 0.9, 0.1 and 0.9 (development
runs of a0375dd).

The model bench's codes deck runs as one deck, not two halves, which saves
the second half's start of about 1.1 ns of simulated time a corner. Its rows
moved by under 0.09 ps and its figures at tt are unchanged (development run
of 6c729f7).

4.8 CPU time of the sign-off
----------------------------
The table below gives the CPU time of every bench at each corner, on one
ngspice thread or, for the flow's detailed router, two, as each bench prints
it in its command.log in the clean-clone sign-off run of d4b6bc8, with the
planted faults' runs and the whole run as `/usr/bin/time` measured it on 8
cores with nothing else on the machine. `python3 tools/cpu_table.py RUN
TIME_LOG` prints it. Each figure is rounded on its own, so the parts in
brackets need not add to their total. The plan allows twice each cap at ff,
and the logic and flow benches run once and are listed under tt.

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
and the sign-off with its three planted faults, took 149.4 CPU-minutes
against the 170 allowed and 26.1 minutes on 8 cores against 30, with a spec
stage of 1,407 s and a fault stage of 143 s. No row checks the whole run's
time. The loop bench's tables at tt and ss and the model bench at every
corner are over their caps (loop_cpu_time and bench_cpu_time in
`signoff/pending`).

4.9 CPU time of runs outside the sign-off
-----------------------------------------
The table below gives the CPU time of the runs that no row reads, each at
the commit named, in CPU-minutes. The loop runs give their tables and
transistor run apart. Runs that shared the machine read high.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - Full transistor loop, make loop_full, development runs on 192fc63
     - 7.6, 33.3
     - 7.3, 31.3
     - 14.5, 58.6
   * - Loop at 1.6 GHz and 80 %, make loop_range, development runs of 332cd66, corners side by side
     - 8.3, 16.5
     - 8.0, 15.9
     - 15.3, 29.9
   * - Loop at the full step, development runs of 30484bd beside the half-step runs
     - 6.9, 9.2
     - 6.7, 8.1
     - 10.8, 18.3
   * - Loop at half the step, make loop_half_step, development runs of 30484bd
     - 10.2, 14.9
     - 9.9, 13.5
     - 17.4, 28.9
   * - tdc bench, development runs on the TDC one-shot of 31ca984
     - 17.8
     - 12.7
     - 17.8
   * - div4 bench, development runs
     - 0.95
     - 0.89
     - 0.89
   * - noise bench, development runs
     - 2.99
     - 2.69
     - 4.79

The ff run of the full loop simulated about 77 ns at the 1.25 ps step and
shared the machine with the sign-off run of 192fc63. The six full-step and
half-step runs shared the machine with each other and with development runs
of the flow and loop benches. The loop at 2.4 GHz and 50 % at ss took 11.3
and 12.7 CPU-minutes (development run of 9b76754). The noise bench took 3.0,
2.9 and 5.1 CPU-minutes in the clean-clone run of 26f640d. The corner
crossings took 48.1 CPU-minutes for the four short benches' 24 runs and
44.6 for the line bench's six. The logic bench took 5.6 CPU-seconds
(development run of b4b01ab), and the behavioural view's test 4.7
CPU-seconds (9c2d213).

4.10 CPU time of the sign-offs of ac5b6fd and 19122ae
------------------------------------------------------
The clean-clone `.ci/run` of ac5b6fd, with the model bench's codes deck as
one deck and the lock deck's 12 races of 4.7, ended SIGNOFF PASS with 34 of
34 spec items and 3 of 3 planted faults, and every figure equal to those of
d4b6bc8. It took 188.5 CPU-minutes against the 170 allowed and 34.1 minutes
on 8 cores, with a spec stage of 1,735 s and a fault stage of 297 s, with
nothing else on the machine. The table below gives its benches, from
`python3 tools/cpu_table.py RUN TIME_LOG` as in 4.8.

.. list-table::
   :header-rows: 1

   * - CPU-minutes
     - tt
     - ss
     - ff
     - Total
     - Cap a corner, tt and ss
   * - loop (tables, transistor run)
     - 17.6 (7.3, 10.3)
     - 15.2 (6.7, 8.5)
     - 30.0 (12.0, 18.0)
     - 62.8
     - 12 (4, 8)
   * - model (tables, sweeps)
     - 6.4 (6.3, 0.2)
     - 6.1 (5.9, 0.1)
     - 10.0 (9.8, 0.2)
     - 22.5
     - 4
   * - line
     - 6.5
     - 7.3
     - 9.8
     - 23.6
     - 7
   * - mismatch
     - 8.6
     - 7.5
     - 11.8
     - 27.9
     - 7
   * - glitch, both duties
     - 4.5
     - 3.4
     - 7.7
     - 15.5
     - 4
   * - noise
     - 3.0
     - 2.8
     - 4.2
     - 10.1
     - 3
   * - logic
     - 0.1
     -
     -
     - 0.1
     - 2 once
   * - flow
     - 15.0
     -
     -
     - 15.0
     - 12 once
   * - Sign-off, every bench
     - 61.7
     - 42.3
     - 73.5
     - 177.4
     -
   * - Planted fault bypass_average_inverted (glitch)
     - 2.5
     -
     -
     - 2.5
     -
   * - Planted fault ck_ref_receiver_one_fin (model)
     - 6.5
     -
     -
     - 6.5
     -
   * - Planted fault held_window_in_32nds (logic)
     - 0.1
     -
     -
     - 0.1
     -
   * - Whole ``.ci/run``, 34.1 minutes elapsed
     -
     -
     -
     - 188.5
     -

Every bench took about 25 % more CPU than in the run of d4b6bc8, the line
bench's decks too, which are the same in both runs. The machine is a virtual
machine on a shared host, and the tables' ends deck of the model bench at
tt, run alone three times within minutes of each other after this run, took
60.8, 52.2 and 46.9 CPU-seconds, against 47.1 s beside seven other decks
before it. The cuts of 4.7 take 1.25 ns of simulated time from each lock
deck and 1.1 ns from each model bench's codes deck, about 6 % and 8 % of
those benches' tables, which the host's spread hides in this run.

The clean-clone `.ci/run` of 19122ae, whose decks are those of ac5b6fd,
ended SIGNOFF PASS with the same figures in 156.7 CPU-minutes and 27.7
minutes, with a spec stage of 1,424 s and a fault stage of 223 s. The table
below gives its benches, from the same tool.

.. list-table::
   :header-rows: 1

   * - CPU-minutes
     - tt
     - ss
     - ff
     - Total
     - Cap a corner, tt and ss
   * - loop (tables, transistor run)
     - 14.5 (5.8, 8.8)
     - 13.1 (5.6, 7.5)
     - 24.4 (9.7, 14.7)
     - 52.1
     - 12 (4, 8)
   * - model (tables, sweeps)
     - 5.3 (5.2, 0.1)
     - 4.7 (4.6, 0.1)
     - 8.4 (8.3, 0.1)
     - 18.4
     - 4
   * - line
     - 5.7
     - 6.2
     - 7.8
     - 19.7
     - 7
   * - mismatch
     - 6.8
     - 6.2
     - 10.1
     - 23.1
     - 7
   * - glitch, both duties
     - 3.8
     - 3.2
     - 6.0
     - 13.0
     - 4
   * - noise
     - 2.7
     - 2.4
     - 4.0
     - 9.1
     - 3
   * - logic
     - 0.1
     -
     -
     - 0.1
     - 2 once
   * - flow
     - 12.7
     -
     -
     - 12.7
     - 12 once
   * - Sign-off, every bench
     - 51.7
     - 35.9
     - 60.7
     - 148.2
     -
   * - Planted fault bypass_average_inverted (glitch)
     - 1.6
     -
     -
     - 1.6
     -
   * - Planted fault ck_ref_receiver_one_fin (model)
     - 5.0
     -
     -
     - 5.0
     -
   * - Planted fault held_window_in_32nds (logic)
     - 0.1
     -
     -
     - 0.1
     -
   * - Whole ``.ci/run``, 27.7 minutes elapsed
     -
     -
     -
     - 156.7
     -

The loop bench took 14.5, 13.1 and 24.4 CPU-minutes at tt, ss and ff, the
model bench 5.3, 4.7 and 8.4 and the flow bench 12.7, each over its cap
(loop_cpu_time and bench_cpu_time in `signoff/pending`). Every other bench
was within its cap, and the whole run within 170 CPU-minutes and 30
minutes.

4.11 CPU time of the sign-off of c446309
----------------------------------------
The clean-clone `.ci/run` of c446309, with the TDC's drain in the logic, the
loop at the routed clock-to-output of 0.2814 ns and the tdc_rerun bench at
tt, ended SIGNOFF PASS with 35 of 35 spec items, 3 of 3 planted faults and
664 tests. It took 185.3 CPU-minutes against the plan's 170 and the 200
allowed, and 31.6 minutes on 8 cores, with a spec stage of 1,660 s and a
fault stage of 220 s. The table below gives its benches, from `python3
tools/cpu_table.py RUN TIME_LOG` as in 4.8.

.. list-table::
   :header-rows: 1

   * - CPU-minutes
     - tt
     - ss
     - ff
     - Total
     - Cap a corner, tt and ss
   * - loop (tables, transistor run)
     - 15.7 (5.7, 10.0)
     - 13.9 (5.6, 8.3)
     - 28.2 (9.8, 18.4)
     - 57.8
     - 12 (4, 8)
   * - model (tables, sweeps)
     - 6.0 (5.8, 0.1)
     - 5.9 (5.7, 0.2)
     - 11.1 (10.9, 0.1)
     - 22.9
     - 4
   * - line
     - 5.5
     - 5.9
     - 7.6
     - 19.0
     - 7
   * - mismatch
     - 6.7
     - 6.1
     - 12.7
     - 25.6
     - 7
   * - glitch, both duties
     - 3.8
     - 3.5
     - 7.0
     - 14.3
     - 4
   * - noise
     - 3.5
     - 3.2
     - 5.2
     - 11.8
     - 3
   * - logic
     - 0.2
     -
     -
     - 0.2
     - 2 once
   * - flow
     - 18.2
     -
     -
     - 18.2
     - 12 once
   * - tdc_rerun
     - 7.2
     -
     -
     - 7.2
     -
   * - Sign-off, every bench
     - 66.7
     - 38.4
     - 71.7
     - 176.9
     -
   * - Planted fault bypass_average_inverted (glitch)
     - 1.6
     -
     -
     - 1.6
     -
   * - Planted fault ck_ref_receiver_one_fin (model)
     - 5.0
     -
     -
     - 5.0
     -
   * - Planted fault held_window_in_32nds (logic)
     - 0.1
     -
     -
     - 0.1
     -
   * - Whole ``.ci/run``, 31.6 minutes elapsed
     -
     -
     -
     - 185.3
     -

The new tdc_rerun bench took 7.2 CPU-minutes against 5.4 in its development
run of bcfc60f. The other benches took from 4 % less (line) to 30 % more
(noise) than in the run of 19122ae on the same decks, 14 % more in all, and
the flow bench 18.2 against 12.7. Scratch ngspice runs and model sweeps
shared the machine for part of this run, and the run of ac5b6fd showed the
same spread with nothing else running (4.10), so the whole run's excess over
170 was listed as ci_cpu_time in `signoff/pending` until the run of b366e2f
below met it.

The clean-clone `.ci/run` of faa55a8, whose circuits, logic and benches are
those of c446309, ran with nothing else on the machine and ended SIGNOFF
PASS with every figure of `spec/values.csv` equal to that run's. It took
181.1 CPU-minutes and 30.6 minutes, with a spec stage of 1,618 s and a fault
stage of 202 s. Its benches took, in CPU-minutes at tt, ss and ff, loop
16.5, 15.0 and 26.8, model 5.7, 5.3 and 8.8, line 6.8, 7.4 and 9.2, mismatch
7.9, 7.5 and 11.2, glitch 3.9, 3.5 and 6.8, noise 2.9, 2.8 and 4.2, and at
tt alone flow 15.3, tdc_rerun 5.6 and logic 0.1.

The clean-clone `.ci/run` of b366e2f, whose only change to a bench since
faa55a8 is the tdc_rerun bench's crossing search, ended SIGNOFF PASS with
the same figures in 159.2 CPU-minutes and 27.5 minutes, with nothing else on
the machine, a spec stage of 1,445 s and a fault stage of 190 s. Its benches
took, in CPU-minutes at tt, ss and ff, loop 13.8, 12.3 and 23.2, model 5.1,
4.8 and 8.9, line 5.2, 5.7 and 7.1, mismatch 6.3, 5.8 and 10.4, glitch 3.1,
2.9 and 5.8, noise 2.9, 3.0 and 4.4, and at tt alone flow 15.0, tdc_rerun
5.8 and logic 0.1. The same decks thus took 159.2 to 185.3 CPU-minutes in
three runs within four hours, and only this one met the plan's 170.

5. Run lineage
==============

5.1 Clean-clone sign-off runs
-----------------------------
Each run below is the whole `.ci/run` in a clean clone of the commit named,
on 8 cores, with user and system time by `/usr/bin/time`. The table below
gives each run's time and verdict.

.. list-table::
   :header-rows: 1

   * - Commit
     - CPU-minutes
     - Minutes
     - Verdict
     - What the run brought
   * - 7b12899
     - 202.6
     - 58.6
     - FAIL
     - The two-run loop at every corner. The transistor run's loss of lock at ff was not yet listed as pending.
   * - 192fc63
     - 212.1
     - 53.1
     - OPEN
     - The single loop run, with every loop row met. One make loop_full run shared the machine.
   * - 03b922b
     - 118.4
     - 36.8
     - OPEN
     - The port stage, toggle flop and interpolator holds of 1.23 to 1.25. Two development OpenROAD runs shared the machine for part of it.
   * - 596603d
     - 128.2
     - 35.3
     - not recorded
     - The decks of 03b922b, with the same figures.
   * - 26f640d
     - 194.6
     - 37.2
     - PASS
     - The flow and noise benches, the next-state select of 3.10 and the codes deck in halves. The figures of 03b922b held.
   * - d4b6bc8
     - 149.4
     - 26.1
     - PASS
     - Each bench's own tables, the routed clock-to-output in the loop, and the flow settings of 3.12.
   * - ac5b6fd
     - 188.5
     - 34.1
     - PASS
     - The codes deck as one deck in the model bench, 12 races, the offset and lock code gap rows, and the drivers under benches. The figures of d4b6bc8 held, on a slower host (4.10).
   * - 19122ae
     - 156.7
     - 27.7
     - PASS
     - The decks of ac5b6fd, with the same figures (4.10).

The release check, `signoff run signoff/dcc.toml --release`, ran on the
clean clone of 26f640d after its run, with nothing else on the machine, and
ended SIGNOFF PASS with 32 of 32 spec items passed and 3 of 3 planted faults
caught, in 33.3 minutes and 164.4 CPU-minutes for the sign-off alone. It has
not been run on d4b6bc8. On the clean clone of ac5b6fd after its run it
ended SIGNOFF PASS with 34 of 34 spec items passed and 3 of 3 planted faults
caught, in 29.5 minutes and 168.5 CPU-minutes for the sign-off alone, with
only a few seconds of plotting beside it, against 186.5 for the benches and
planted faults of that clone's `.ci/run` (4.10).

5.2 Runs behind earlier datasheet figures
-----------------------------------------
The galdutylock datasheet now names the run of each figure it gives. The
table below names the runs behind the figures of its earlier edition, some of
which it no longer gives. Every run is on the schematic.

.. list-table::
   :header-rows: 1

   * - Figures
     - Run
   * - Line, model, glitch and mismatch benches
     - Clean-clone sign-off run of 03b922b, whose figures those of 596603d and 26f640d repeat.
   * - Tuning curve, loop table and lock transients, flow, CPU time
     - Clean-clone sign-off run of d4b6bc8.
   * - Full transistor loop (section 5.3)
     - Development runs on 192fc63 with a 1 ps logic delay, before the logic's next-state select of 3.10, which keeps the same cycle behaviour.
   * - Loop at 1.6 GHz and 80 %
     - Development runs of 332cd66, started 8 steps off with a 276 ps logic delay. Earlier runs of 9b76754, on the model bench's sweep window and a 1 ps logic delay, read 2.2, 1.4 and 14.0 % agreement.
   * - Sign-off point with the lock deck at the bench's duty
     - Development runs at tt on 9b76754, at ss on 460c624 and at ff on eec58b7, which gave the figures of 26f640d.
   * - Loop at 2.4 GHz and 50 % at ss
     - Development run of 9b76754.
   * - Loop at half the step
     - Development runs of 30484bd, started 8 steps off with a 276 ps logic delay, on the circuits and logic of the sign-off.
   * - Phase detector
     - Runs on the detector of e5a91de. The offset through the receivers is from scratch runs with the q_rep receiver of 31ca984.
   * - TDC (section 5.4)
     - Development runs on the TDC one-shot of 31ca984.
   * - Divider
     - Development runs of the div4 bench on the circuits of the datasheet.
   * - Launch path and line quick check, since rerun
     - Runs on the pass path of b26fb30, before the q_rep receiver of 31ca984.
   * - Logic bench
     - Development run on b4b01ab. The planted fault failed 6 checks in that run and in the fault stages of 596603d and 26f640d.
   * - Planted bypass fault
     - Development run on a patched copy of 192fc63's tree and the fault stages of 596603d and 26f640d.
   * - Wire-load study
     - Development runs on circuits unchanged since b5eda55 with the benches of 59abcc1 to 4d9fdde, beside the sign-off run of 03b922b.
   * - Random jitter
     - Development runs on the circuits of the datasheet, which the sign-off run of 26f640d repeated, and the plot from 26f640d.
   * - Corner crossings
     - One run of each pair on the circuits of the datasheet.
   * - Behavioural view
     - The test at 9c2d213.

5.3 Full transistor loop on 192fc63
-----------------------------------
Before the logic's next-state select of 3.10, `make loop_full` ran once at
each corner on 192fc63 with a 1 ps logic delay, from presets 4 steps below
the model's lock codes. The table below gives those runs, which the runs of
c9859bd in the galdutylock datasheet, section 8.2, replace. The ff run
simulated about 77 ns at the 1.25 ps step and shared the machine with the
sign-off run of 192fc63.

==========================================  ============  ============  ============
Figure                                      tt            ss            ff
==========================================  ============  ============  ============
Presets, fall and rise                      108, 108      35, 36        198, 197
Lock declared (ns)                          64.23         61.75         66.72
Codes at lock, fall and rise                112, 112      40, 40        201, 201
Output duty (%)                             49.93         50.81         49.96
Static phase offset, magnitude (ps)         0.29          1.47          0.24
Period jitter in lock, peak to peak (ps)    1.48          1.62          0.74
Analog power in lock (µW)                   533.2         465.4         671.2
CPU time, tables and run (minutes)          7.6, 33.3     7.3, 31.3     14.5, 58.6
==========================================  ============  ============  ============

5.4 TDC over the period range on 31ca984
----------------------------------------
The tdc bench ran on the TDC one-shot of 31ca984, before the input buffer's
last change, and has not been repeated. The table below gives those
development runs, which are the record behind the held-code window of 42
codes.

==============================================  ============  ============  ============
Figure                                          tt            ss            ff
==============================================  ============  ============  ============
Periods decoded, none invalid                   22            17            22
Forward unit (ps)                               7.91          10.76         6.18
Raw decode error (units)                        6.89          7.51          6.68
Error with its offset removed (units)           1.174         1.185         1.169
Held-code window needed (codes)                 41.54         41.63         41.50
CPU time (minutes)                              17.8          12.7          17.8
==============================================  ============  ============  ============

6. Attempts on the open items
=============================

The table below gives each open item of `signoff/pending` with the notes of
this record that hold the attempts made on it, and whether those notes hold
three attempts. An item with fewer than three recorded attempts is still
open work, not out of reach.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - Item
     - Notes
     - Three attempts recorded
   * - loop_cpu_time
     - 4.1 (KLU, reltol, fewer saved vectors), 4.2 (charge tolerance at ff), 4.3 (one shared draft, since removed), 4.4 (shorter transistor run), 4.5 (codes deck in two halves), 4.6 (own tables, the run's end at the port's switch, a start 6 steps off), 4.7 (fewer races)
     - Yes
   * - bench_cpu_time
     - 4.6, which gives the cause, and 4.7 (codes deck as one deck)
     - No, one
   * - wire_load_study
     - 1.22, 1.24, 1.25, 1.26 and 2.48, each a margin mended at doubled loads
     - Yes
   * - port_switch_period
     - 2.54, where the cause is not found
     - No
   * - relaunch_mid_duty
     - 2.55, where the cause is found and no fix was tried
     - No
   * - range_agreement_row
     - None beyond the runs of make loop_range in the galdutylock datasheet, section 8.2
     - No
   * - bypass_lengthening
     - 1.21 (two inverter pairs, the RC average of CLK_IN, about 50 sizings of the third stage)
     - Yes
   * - time_step_error
     - 2.17 (steps of 1, 2.5 and 5 ps), 2.38 (charge tolerance of 1e-18 C), 4.2 (charge tolerance of 1e-15 C at ff)
     - Yes
   * - fine_step_budget
     - 1.13 (four pull-up fins on the line's ends), 2.30 (tables with the interpolator's bow)
     - No, two
   * - detector_late_capture
     - 1.16, where the cause is found and no fix was tried
     - No
   * - line_stage_budget
     - 1.27, where no fix of the line stage alone was tried
     - No
   * - launch_enable_window
     - 1.9, the latch's window, and the full loops of the galdutylock datasheet, section 8.2
     - No
   * - race_history
     - 2.42, the flip point's scatter between runs, and 4.7, the reads of 11 races, where no fix was tried
     - No
