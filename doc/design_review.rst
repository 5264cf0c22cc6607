.. ============================================================================
.. design_review.rst           findings of the plan's reviews and their cover
.. ============================================================================

========================================
galdutylock design review record
========================================

1. Findings of the first review
===============================

The plan was reviewed before design by readers who had no part in it. Each
finding below was shown with a failing case. The table gives the case, its
severity, the fix taken and the test or run that covers it. Where the covering
test does not exist yet, the table says so and names the later work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Code 0 in RVT is 130 to 175 ps at ss, over the 140.6 ps allowed for the shortest half period.
     - serious
     - The pass path is SLVT with at most 13 stages from CLK_IN to the output replica.
     - Not built yet. The line bench (half_period_min at ss) is later work.
   * - R2
     - Sixteen weights give about 2 ps steps at ss and leave 0.25 step for nonlinearity.
     - serious
     - The interpolator has 32 equal driver pairs.
     - Not built yet. The line bench (fine_step, monotonic) is later work.
   * - R3
     - A code change across a unit boundary flips a turn bit and every weight bit, so a mid-change capture is 15 steps off.
     - serious
     - Reflected codes, single-step tracking, and search writes only while launches are paused. The code test showed that with 32 codes a unit a boundary step still flipped three bits, so each unit now holds 33 codes and a turn moves only on a chain that holds no weight.
     - tests/logic/code_encode_tb.sv (every one-step change flips at most two bits, every mix of old and new bits decodes within one step of both) and tests/logic/search_tb.sv (no code changes while launches run during a search). The line bench case with writes at swept instants is later work.
   * - R4
     - The rise code's write lands under pass 2 at ss once the clock tree and the logic's delay are counted.
     - serious
     - As R3, no code depends on its write time. The loop bench sets every bridge delay.
     - tests/test_benches.py checks that the loop bench sets every bridge delay and edge. A loop run with the routed logic's clock-to-output is later work.
   * - R5
     - A flip-flop detector settles at its setup time, 5 to 16 ps early.
     - serious
     - An arbiter of cross-coupled NAND gates with matched input buffers.
     - The bbpd bench (skew sweep, detector offset 0.25 ps at tt).
   * - R6
     - The full code sweep and a 2,700-transistor loop exceed the CI time.
     - serious
     - The line bench measures two units and the boundaries. The loop stays under 2,200 transistors and starts from preset codes.
     - tests/test_netlists.py holds the core under 2,200 transistors (1,772). The loop bench still takes about 38 minutes of CPU at tt against 25, listed in signoff/pending. The CI time record is later work.
   * - R7
     - The TDC misreads the period when the strobe lands in the recirculation path or just after a counter is clocked.
     - serious
     - Two pass counters (far end and mid-line) read by the pulse's position, flops on the recirculation path, counters cleared on arming, one-shot strobe.
     - The tdc bench at tt over 1.6 to 3.2 GHz with the wrap points, and tests/logic/tdc_encode_tb.sv on an ideal line. Running the logic's encoder on the bench's samples and other corners are later work.
   * - R8
     - Standby stops the launches before the multiplexer leaves the corrected clock, so CLK_OUT sticks high.
     - serious
     - Standby moves the port to bypass and waits for byp_ack before it stops the launches.
     - tests/logic/sequencer_tb.sv (standby order). The glitch bench row runt_standby is later work.
   * - R9
     - After a long input gap the TSPC divider's dynamic nodes leak and the logic gets a runt clock.
     - serious
     - Keepers on the dynamic nodes.
     - The div4 bench with a 50 ns input gap at tt and ss. The row runt_loss is later work.
   * - R10
     - A detector retimed on ck_ref's falling edge moves its output with input duty and leaves 27 ps at 20 %.
     - moderate
     - The decision is captured, held and retimed on the falling edge of clk_logic.
     - The loop bench at 20 % duty, and the bbpd bench at 20 % and 80 %.
   * - R11
     - The duty budget left out the detector offset and a full step of quantisation.
     - moderate
     - Both terms added to the budget.
     - The loop bench's duty_pct at tt. The mismatch bench is later work.
   * - R12
     - Default 1 ns bridges hide races in the loop deck.
     - moderate
     - Every bridge delay and edge is set in the loop bench.
     - tests/test_benches.py.
   * - R13
     - Any bypass distortion that narrows the input's shorter phase fails the runt row.
     - moderate
     - Matched stage pairs in the bypass path. See also case S4.
     - Not built yet. The glitch bench at 20 % and 80 % duty is later work.

2. Cases of the second review
=============================

A second reading of the plan, without simulation, gave four more cases. The
table gives each case that held, with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - Lock at 1.6 GHz, standby, change to 3.2 GHz, exit. Tracking resumes from the held codes and can lock at half the input rate.
     - serious
     - Standby exit and loss of lock rerun the TDC and keep the held codes only if the measured half period matches them within one unit.
     - tests/logic/sequencer_tb.sv (standby exit after a change from 1.6 to 3.2 GHz reseeds the fall code). A model case of frequency changes is later work.
   * - S2
     - A bare NAND arbiter flips when the shorter clock phase ends, so at 80 % duty every decision reads late.
     - serious
     - The arbiter's decision is captured while both inputs are high and held until it is retimed.
     - The bbpd bench in both edge orders at 20 % and 80 % input duty, with no wrong decision at tt and ff. At ss one 2 ps decision at 80 % duty is still misread, listed in signoff/pending.
   * - S3
     - ck_ref comes after the CLK_IN receiver and q_rep does not, so lock sets CLK_OUT one receiver delay late and the duty short.
     - serious
     - q_rep passes through a receiver identical to CLK_IN's, with an equal load, before the detector.
     - The loop bench's spo_ps and duty_pct at tt.
   * - S4
     - A bypass path that lengthens the high time by any amount fails the shortest-phase row at 20 % or at 80 % duty.
     - moderate
     - The bypass path must lengthen whichever phase is shorter by 1 to 2 ps. This rule stands in the input buffer's description.
     - Not built yet. The glitch bench at both duties and every corner is later work.
