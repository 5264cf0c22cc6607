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
severity, the fix taken and what covers it today. A row is a row of the
specification or of the project's own, read in every sign-off run at tt, ss
and ff unless it names a corner. A bench that no row reads runs through its
make target outside CI. The logic bench's cases are those of
benches/logic_cases.py, and the testbenches in tests/logic/ run through
test_bench in tests/test_logic.py. The failures met while each fix was made
are in galdutylock design failures and fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered today by
   * - R1
     - Code 0 in RVT is 130 to 175 ps at ss, over the 140.6 ps allowed for the shortest half period.
     - serious
     - The pass path is SLVT with at most 13 stages from CLK_IN to the output replica. The first cut still missed at ss (L1).
     - The line bench's row half_period_min.
   * - R2
     - Sixteen weights give about 2 ps steps at ss and leave 0.25 step for nonlinearity.
     - serious
     - The interpolator has 32 equal driver pairs.
     - The line bench's rows fine_step and monotonic.
   * - R3
     - A code change across a unit boundary flips a turn bit and every weight bit, so a mid-change capture is 15 steps off.
     - serious
     - Reflected codes, single-step tracking, search writes only while launches are paused, and a boundary step in two cycles while launches run (galdutylock design failures and fixes, 3.2).
     - tests/logic/code_encode_tb.sv and search_tb.sv, and the line bench's row write_disturbance.
   * - R4
     - The rise code's write lands under pass 2 at ss once the clock tree and the logic's delay are counted.
     - serious
     - No code depends on its write time (R3), and the loop bench sets every bridge delay and the routed clock-to-output.
     - test_every_bridge_delay_is_set in tests/test_benches.py, and the loop bench's rows with the routed clock-to-output (Z4).
   * - R5
     - A flip-flop detector settles at its setup time, 5 to 16 ps early.
     - serious
     - An arbiter of cross-coupled NAND gates with matched input buffers.
     - make bbpd at tt, ss and ff. The loop bench's row detector_offset_gap reads the gap between the detector's flip point in the run and its tables' offset at tt, ss and ff.
   * - R6
     - The full code sweep and a 2,700-transistor loop exceed the CI time.
     - serious
     - The line bench measures two units and the boundaries. The loop stays under 2,200 transistors and starts from preset codes.
     - test_core_under_transistor_limit in tests/test_netlists.py, and each bench's CPU time (galdutylock design failures and fixes, 4.8). The loop and model benches are over their caps (loop_cpu_time and bench_cpu_time in signoff/pending).
   * - R7
     - The TDC misreads the period when the strobe lands in the recirculation path or just after a counter is clocked.
     - serious
     - Two pass counters (far end and mid-line) read by the pulse's position, flops on the recirculation path, counters cleared on arming, one-shot strobe.
     - make tdc, which runs the logic's encoder on its samples (benches/tdc_figures.py), tests/logic/tdc_encode_tb.sv, and test_codes_match_rtl_cycle_by_cycle in tests/test_model.py.
   * - R8
     - Standby stops the launches before the multiplexer leaves the corrected clock, so CLK_OUT sticks high.
     - serious
     - Standby moves the port to bypass and waits for byp_ack before it stops the launches (W5).
     - tests/logic/sequencer_tb.sv, the logic bench's standby_relock and standby_after_switch cases, and the glitch bench's row runt_standby.
   * - R9
     - After a long input gap the TSPC divider's dynamic nodes leak and the logic gets a runt clock.
     - serious
     - Keepers on the dynamic nodes.
     - make div4 with its 50 ns input gap, the glitch bench's row runt_loss, and the logic bench's input_loss case.
   * - R10
     - A detector retimed on ck_ref's falling edge moves its output with input duty and leaves 27 ps at 20 %.
     - moderate
     - The decision is captured, held and retimed on the falling edge of clk_logic.
     - The loop bench's rows at 20 % duty, and make bbpd at 20 % and 80 %.
   * - R11
     - The duty budget left out the detector offset and a full step of quantisation.
     - moderate
     - Both terms added to the budget.
     - The loop bench's row duty, and the mismatch bench's rows duty_mismatch_low and duty_mismatch_high.
   * - R12
     - Default 1 ns bridges hide races in the loop deck.
     - moderate
     - Every bridge delay and edge is set in the loop bench.
     - test_every_bridge_delay_is_set and test_missing_delay_is_caught in tests/test_benches.py.
   * - R13
     - Any bypass distortion that narrows the input's shorter phase fails the runt row.
     - moderate
     - A bypass stage skewed by the input's RC average (S4) in place of the matched stage pairs.
     - The glitch bench's row runt_bypass, and the planted fault bypass_average_inverted.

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
     - Covered today by
   * - S1
     - Lock at 1.6 GHz, standby, change to 3.2 GHz, exit. Tracking resumes from the held codes and can lock at half the input rate.
     - serious
     - Standby exit and loss of lock rerun the TDC and keep the held codes only if the measured half period matches them within the held-code window (L6).
     - tests/logic/sequencer_tb.sv and the logic bench's frequency_change case.
   * - S2
     - A bare NAND arbiter flips when the shorter clock phase ends, so at 80 % duty every decision reads late.
     - serious
     - The arbiter's decision is captured while both inputs are high and held until it is retimed.
     - make bbpd in both edge orders at 20 % and 80 % duty, judged at the detector's pins (L3).
   * - S3
     - ck_ref comes after the CLK_IN receiver and q_rep does not, so lock sets CLK_OUT one receiver delay late and the duty short.
     - serious
     - q_rep passes through a receiver identical to CLK_IN's, with an equal load, before the detector.
     - The loop bench's rows phase_offset and duty, and the planted fault ck_ref_receiver_one_fin.
   * - S4
     - A bypass path that lengthens the high time by any amount fails the shortest-phase row at 20 % or at 80 % duty.
     - moderate
     - The second bypass stage takes a 0.5 ns RC average of CLK_IN, so the shorter phase is lengthened at both duties (galdutylock design failures and fixes, 1.21).
     - The glitch bench's row runt_bypass. The planned lengthening of 1 to 2 ps is missed at ss (bypass_lengthening in signoff/pending).

3. Findings of the review of the first loop
===========================================

The first closed loop was read with its netlists, benches and waveforms, and
the short benches were run again at ss and ff. The table gives each finding
with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered today by
   * - L1
     - The pass from CLK_IN to q_rep at code 0 took about 155 ps at ss, over the 140.6 ps allowed and the 156.25 ps half period, so the ss loop had no room to search.
     - serious
     - Every stage of the code-0 path was cut (galdutylock design failures and fixes, 1.27).
     - The line bench's row half_period_min, and the loop bench's rows at ss. The line stage's own budget is missed (line_stage_budget in signoff/pending).
   * - L2
     - Presets chosen at tt left the ss and ff loops searching out of reach.
     - serious
     - The loop bench starts from the model's lock codes on its own tables at its own corner.
     - The loop bench's rows lock, duty, phase_offset and period_jitter.
   * - L3
     - The bbpd bench read a 2 ps early decision as late at ss and 80 % duty.
     - serious
     - The detector was right, and the bench now judges each race on the skew at the detector's pins (galdutylock design failures and fixes, 2.6).
     - make bbpd at tt, ss and ff in both orders and both duties.
   * - L4
     - The tdc, launch and line_quick benches were timed for tt, so launch found no relaunch edge and line_quick measured overlapping pulses at ss.
     - moderate
     - Each bench times its stimuli from the corner's own delays or leaves room for ss, and refuses figures when a pass runs into the next slot.
     - The layout tests of tests/test_line_bench.py, the line bench's rows, and make tdc, make launch and make line_quick at tt, ss and ff.
   * - L5
     - make test stopped on a fresh machine with no pytest installed.
     - moderate
     - The Makefile installs the Python packages of requirements.txt into build/venv before any Python step, and runs signoff with that environment first on the PATH.
     - .ci/run in a clean clone with an empty HOME, which calls make test and make check (galdutylock design failures and fixes, 5.1).
   * - L6
     - The held codes were kept only within one unit, while the TDC decodes with up to 1.46 units of error, so a relock at the same frequency could reseed.
     - moderate
     - The held-code window is the TDC's worst error, measured with the logic's own encoder, plus one unit, which is 42 codes. The seed scale was set from the same runs.
     - tests/logic/sequencer_tb.sv, the model bench's row relock_time, the logic bench's planted fault held_window_in_32nds, and make tdc, which prints tdc_window_needed_codes.

4. Findings of the review of the revised plan
=============================================

The revised plan was reviewed again by reading and arithmetic. The table
gives each finding with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered today by
   * - V1
     - Two searches, the overhead and a window take about 36 ns of transistor loop, or 31 CPU-minutes a corner.
     - serious
     - The two-run form that answered it is gone, replaced by the single run of W8.
     - The loop bench's CPU time (galdutylock design failures and fixes, 4.8), over its cap (loop_cpu_time in signoff/pending).
   * - V2
     - Model and transistors compared along a search path differ by a whole search branch for a 0.25 ps table error.
     - serious
     - The model is judged on the tracker's response from the same start, which moves one code a decision (Y1).
     - The loop bench's row model_agreement, and test_doubled_fine_step_misses_agreement in tests/test_model.py.
   * - V3
     - With 1.48 ps steps at ss and the fall code moving on every rise step, the output dithered by four steps, 8.4 ps against 6 ps.
     - serious
     - The fall code follows the rise code's drift averaged over 16 decisions, and moves only when the target is a whole step or more away. The 1.48 ps step came from the bench's timing (galdutylock design failures and fixes, 2.5 and 2.13).
     - tests/logic/track_tb.sv, and the line bench's row fine_step and the loop bench's row period_jitter. The plan's 0.95 ps step is missed at ss (fine_step_budget in signoff/pending).
   * - V4
     - A relock from standby reran both searches, 120 input cycles against 80.
     - serious
     - On a matching TDC recheck the tracker is loaded with the held codes and lock is declared after four tracking reversals.
     - tests/logic/sequencer_tb.sv, and the model bench's row relock_time.
   * - V5
     - The benches' caps added to 262 CPU-minutes, over CI's 120 minutes on two cores.
     - moderate
     - A cap on the whole sign-off with a cap for each bench.
     - The clean-clone runs of d4b6bc8, ac5b6fd and 19122ae (galdutylock design failures and fixes, 4.8 and 4.10), which no row checks. The run of 19122ae took 156.7 CPU-minutes, and that of ac5b6fd 188.5 against 170 on a slower host. The loop and model benches are over their own caps (loop_cpu_time, bench_cpu_time).

5. Findings of the review of the corners landing
================================================

The landing that brought the model, the two-run loop and the logic, glitch
and mismatch benches was read with its netlists, logic, benches, pending list
and design failures, and the launch bench was rerun at ff at four time steps.
The table gives each finding with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered today by
   * - W1
     - The full transistor loop at ss ended its phase search about 8 codes below the tracking lock, because the first periods after a paused write run fast, and the tracker's walk to the true lock reached the loss-of-lock count.
     - serious
     - A search decides only on settled periods, a cold start declares lock after four tracking reversals, and loss of lock is counted only in lock (galdutylock design failures and fixes, 1.20).
     - The logic bench's first_period_bias case, test_codes_match_rtl_cycle_by_cycle in tests/test_model.py, and the model bench's row lock_time. make loop_full, which no row reads, ended its searches within one code of the tracking lock at tt, ss and ff (development runs of c9859bd, galdutylock datasheet, section 8.2).
   * - W2
     - The two-run loop lost lock at ff because its tables, settling run and transistor run fell back to different time steps and port modes.
     - serious
     - The two-run form is gone, replaced by the single run of W8. Every deck runs at its corner's one maximum step with no fallback, and the tables are taken in each port mode (galdutylock design failures and fixes, 2.37).
     - The loop bench's rows at ff, test_phase_error_takes_the_port_mode_tables in tests/test_loop_bench.py, and the corner-step tests of tests/test_glitch_bench.py and tests/test_mismatch_bench.py.
   * - W3
     - Model and transistors parted by about 1 ps at the detector's flip point (42.9 % and 43.0 % against 20 %).
     - serious
     - The detector's flip point is taken in the lock deck through the loop's own receivers, loads, port mode and step (galdutylock design failures and fixes, 2.58 and 4.7).
     - The loop bench's rows model_agreement, detector_offset_gap and lock_code_gap.
   * - W4
     - The sign-off took 274 CPU-minutes in a clean clone, about two hours on a two-core machine.
     - serious
     - The settling run is gone, replaced by the single run of W8. The tables come from few decks, and each cap is set from the bench's simulated time at the corner's measured rate.
     - The clean-clone runs of d4b6bc8, ac5b6fd and 19122ae (galdutylock design failures and fixes, 4.8 and 4.10), which no row checks. The run of 19122ae took 156.7 CPU-minutes, and that of ac5b6fd 188.5 against 170 on a slower host. The loop and model benches are over their own caps (loop_cpu_time, bench_cpu_time).
   * - W5
     - A stale byp_ack could stop the launches under the corrected clock, two leading edges in the TDC ring decoded as invalid, and a seed just below code 0 set out-of-range.
     - serious
     - Standby clears its acknowledge synchroniser at the request and waits a handshake round trip (galdutylock design failures and fixes, 3.5), the encoder reads a one-sample gap as one edge, and the seed clamps at code 0.
     - The logic bench's standby_after_switch, standby_before_lock, tdc_two_edges and seed_below_zero cases, tests/logic/sequencer_tb.sv and tdc_encode_tb.sv, and the glitch bench's row runt_standby.
   * - W6
     - With every local net at 0.3 fF pass 2 was lost at the shortest codes at ss, and with the coarse line's loads doubled the smallest fine step fell below zero at a unit boundary.
     - serious
     - The toggle flop's master reads the tag's complement from a larger tag latch, and one-fin holds keep the interpolator's disabled legs at the rails (galdutylock design failures and fixes, 1.24 and 1.25).
     - make wire_loads (galdutylock datasheet, section 9.3). Its misses with every net at 0.3 fF at ss are listed (wire_load_study in signoff/pending).
   * - W7
     - In bypass the port stage coupled the toggle flop's state into CLK_OUT, moving its falling edge by 5.9 ps at tt.
     - moderate
     - The port and replica stages are two gated NAND legs into a NAND multiplexer (galdutylock design failures and fixes, 1.23).
     - test_flop_state_is_gated_off_the_bypass_leg in tests/test_netlists.py, and the glitch bench's row runt_bypass with the flop toggling under bypass.
   * - W8
     - The two-run form took 28 to 38.5 CPU-minutes a corner, more than the single run it stood for.
     - serious
     - The two-run form is gone, replaced by the loop bench's single run, the whole transistor deck started in tracking from the model's lock codes beside the model.
     - The loop bench's rows.

6. Findings of the review of the revision
=========================================

The revised plan was read again by reading and arithmetic. The table gives
each finding with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered today by
   * - X1
     - Tracking before lock had no exit, so a change from 3.2 to 1.6 GHz before the fourth reversal walked the rise code for 1,868 input cycles and locked at 25 % high time.
     - serious
     - Before lock, sixteen equal decisions or a code held at an end of the line rerun the TDC and reseed with the held codes dropped, and lock is declared only with the rise code within 16 codes of the fall code.
     - The logic bench's tracking_frequency_change, standby_held_window and standby_held_window_end cases, and tests/test_model.py.
   * - X2
     - The second period after a write cannot be read in the same logic cycle, since the retimed detector output still holds the first period's race.
     - serious
     - A search decides every two logic cycles.
     - tests/logic/search_tb.sv, and the model bench's row lock_time.
   * - X3
     - A standby request made while the port was in bypass never completed, since no fresh acknowledge edge arrived.
     - serious
     - The acknowledge synchroniser is cleared at the request, byp_ack is taken once it reads high a handshake round trip later, and a request that drops during the wait returns the sequencer to where it was.
     - The logic bench's standby_before_lock case, and tests/logic/sequencer_tb.sv.
   * - X4
     - One step for every deck would have forced 1 ps on the tables, since the settling run's event line needed it.
     - serious
     - The settling run and its event line are gone, replaced by the single run of W8, so no deck needs a 1 ps step.
     - The loop bench's rows, whose tables and transistor run share the corner's one step.
   * - X5
     - The revision's caps lay below the benches' floors of simulated time.
     - serious
     - Each cap is set from the bench's simulated time at the corner's measured rate, and time is cut by simulating fewer nanoseconds.
     - Each bench's CPU time (galdutylock design failures and fixes, 4.8). The loop and model benches are over their caps (loop_cpu_time, bench_cpu_time).

7. Findings of the review of the single run
===========================================

The change to the single closed-loop run was read once more by reading and
arithmetic. The table gives each finding with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered today by
   * - Y1
     - A run started in lock lost lock when the model's codes lay off the transistors', since loss of lock counted from the first decision.
     - serious
     - The run starts in tracking before lock, reaches lock by four tracking reversals, switches the port at lock and runs 16 input cycles on the corrected clock, with a cap that fails the bench.
     - The loop bench's rows lock_tt and lock, and test_run_ends_after_the_port_switch_or_at_the_cap in tests/test_loop_bench.py.
   * - Y2
     - The compared correction spanned both port modes while the model used corrected-clock tables.
     - serious
     - The model takes each cycle's tables in that cycle's port mode, bypass before lock and corrected clock after.
     - The loop bench's row model_agreement, and test_phase_error_takes_the_port_mode_tables and test_loop_errors_follow_the_port_flag in tests/test_loop_bench.py.

8. Findings of the review of the corners landing
================================================

The landing whose clean-clone sign-off passed was read again, its benches'
table measurement, the loop bench and its full mode, the pending list and
the CI script, and the loop bench was run away from 3.2 GHz, at half its
step and from a capitalised folder. The table gives each finding with the
same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered today by
   * - Z1
     - The model and loop benches shared their bypass rows and ring through build/tables, so a second sign-off run in one checkout read the first run's tables and simulated none of them.
     - serious
     - The shared draft in build/tables is gone, replaced by each bench's own tables in its own run folder (galdutylock design failures and fixes, 4.6).
     - test_each_run_of_each_bench_measures_its_own_draft in tests/test_tables.py, and the table_decks that each bench prints.
   * - Z2
     - ngspice lowercases d_cosim's sim_args, so from a folder whose path held a capital letter the logic never loaded and the loop ran to its end with every code at 0.
     - serious
     - Each closed-loop run copies the compiled logic into its own folder under a lowercase relative name, and stops as soon as vvp or d_cosim reports that the logic did not load (galdutylock design failures and fixes, 2.56).
     - test_logic_path_survives_lowercasing and test_garbled_logic_path_fails_within_the_first_nanosecond in tests/test_loop_bench.py.
   * - Z3
     - The lock deck and the model's detector offset held 20 % duty only, so the loop bench could not run at any other input, and away from 3.2 GHz the model parted from the transistors by 30 % at ss.
     - serious
     - The loop bench takes its input frequency and duty as settings, and its lock deck runs at the bench's period and duty. The relaunch slowed at 50 % duty is not mended (galdutylock design failures and fixes, 2.55).
     - The input clock and lock deck duty tests of tests/test_loop_bench.py and tests/test_tables.py, and make loop_range. No row reads the loop away from 3.2 GHz (range_agreement_row and relaunch_mid_duty in signoff/pending).
   * - Z4
     - With the logic's outputs delayed by the routed clock-to-output, the first tracking decision read a race that no q_rep edge met, and the comparison took its stale step as the end of the correction.
     - serious
     - The comparison starts at the first decision that read a race of its own codes, with the model run from the codes held there, and the sign-off's loop runs with the routed clock-to-output (galdutylock design failures and fixes, 2.57).
     - test_compare_skips_a_stale_first_decision and test_logic_delay_defaults_to_the_routed_clock_to_output in tests/test_loop_bench.py, and the loop bench's rows.
   * - Z5
     - The pending list and the galdutylock README gave the flow's figures from a branch that the repository does not hold.
     - moderate
     - The flow settings are on main (galdutylock design failures and fixes, 3.11 and 3.12).
     - The flow bench's rows logic_setup, logic_hold and logic_route, and tests/test_flow_bench.py.
   * - Z6
     - The loop figures moved with the time step, and 2.5 ps is 125 steps a cycle at 3.2 GHz, under the 200 that jitter calls for.
     - moderate
     - Each loop figure's shift at half the step is recorded, and the jitter row carries that shift as its error, since a window at 200 steps a cycle would take the transistor run 1.6 times as long.
     - make loop_half_step (galdutylock datasheet, section 8.2), and test_step_divider_divides_every_corner_step in tests/test_loop_bench.py.

9. Findings after the specification was built
=============================================

The finding below was shown with a failing case after every row of the
specification was met. The table gives it with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered today by
   * - P1
     - A TDC rerun after loss of lock closed the ring on a pass still in flight.
     - serious
     - tdc_mode rises two logic cycles after launch_en falls.
     - Row tdc_rerun_reading, logic bench case rerun_after_loss, sequencer_tb.
   * - P2
     - The datasheet offered presets the port cannot set in time, gave no INSERTION value, over-named the fine-step rows, and omitted switch-over's dropped period and the bypass average's settling.
     - moderate
     - Sections 5, 6.1, 6.4 and 8.1 corrected.
     - The runs of c446309 named there.
