.. ============================================================================
.. datasheet.rst               galdutylock duty-cycle corrector datasheet
.. ============================================================================

==========================================
galdutylock duty-cycle corrector datasheet
==========================================

1. Description
==============

galdutylock is an all-digital duty-cycle corrector for the fabric clock of a
network-on-chip tile on ASAP7. It takes CLK_IN at 1.6 to 3.2 GHz and gives
CLK_OUT at 50 % duty with its rising edge on the input's. In every period
one pulse makes two passes through one delay line. Pass 1 runs from the
input's rising edge at the fall code and toggles the output low, and pass 2,
relaunched from that falling edge through a matched receiver, runs at the
rise code and toggles the output high at the next input edge, which a
bang-bang detector compares with it. A TDC seeds both codes, a duty search
with both passes at the fall code makes them fill one period whatever the
insertion delay, and a phase search trims the rise code. The logic is
SystemVerilog, and a Python phase-domain model runs its searches on block
tables measured at each corner. The design is pre-layout on the kit's
predictive models.

2. Block diagram
================

The figure below shows the blocks of the core, each one SPICE subcircuit in
`spice/`, which `spice/dcc_core.sp` connects.

::

 CLK_IN ─► inbuf ──ck_ref──────────────┬──────────► bbpd ──pd_early──► logic
            │  ▲ launch_a, launch_b     │             ▲                 (SystemVerilog,
            │  │                        └─► div4 ─────┼──clk_logic───►  clk_logic)
            │  └──────────── qrx ──────────────────────┘                  │
            ▼                                                             │ fall, rise codes
        pulsegen ──pulse──► coarse_line ──ca, cb──► fine_line ──evt──┐     │ mode bits
            │ pa, pb          ▲  far, mid, tq                         ▼     │
            │                 └──── turn bits ◄── pass_select ◄───────┼─────┘
            └────────────────────────────────────────► outflop ──────┴─► CLK_OUT
                                                         │ q, q_rep (replica into 20 fF)
                                                         └─► inbuf (relaunch)

The core holds 1,956 transistors (`python3 -m galdutylock.netlist`), 168 in
the input buffer, 122 in the pulse generator, 634 in the coarse line, 450 in
the interpolator, 356 in the pass select, 82 in the output flop, 108 in the
detector and 36 in the divider, and its pass path is SLVT. The coarse line
has 24 lattice units, where merge chain A turns at even units and chain B at
odd units, so the interpolator's inputs ca and cb are one unit apart. A code
c is 32 k + w, with unit k from 0 to 22 and weight w from 0 to 31, up to
code 735. For even k, chain A turns at unit k and chain B at k + 1, and w of
the 32 interpolator pairs are driven from cb, and for odd k the chains swap.
The pass select switches every code bit with the toggle flop's state, which
the flop takes from a tag latch that the passes' launch pulses set.

3. Operating conditions
=======================

The table below gives the conditions that the specification sets and the
corners simulated, where kr and kc scale every ideal resistor and capacitor
and the time step is that of every deck of a sign-off bench.

==========================  ======================================================================================
Condition                   Value
==========================  ======================================================================================
CLK_IN frequency and duty   1.6 to 3.2 GHz, 20 to 80 %, and 10 to 90 % at 1.6 GHz as a stretch row (model)
Supply and temperature      0.7 V ±5 % (0.665 to 0.735 V), -40 to 125 °C
CLK_OUT load, CLK_IN drive  20 fF and 20 fF on the output replica, kit BUFx4 with 10 ps source edges
Logic clock                 clk_logic, CLK_IN divided by four, 400 to 800 MHz
Wire load                   0.15 fF on every local net, and one more on every net between blocks
Mismatch                    15 mV sigma threshold offset on the pass path, 20 fixed seeds
Corner tt                   tt process, 0.700 V, 25 °C, kr and kc 1.00, time step 2.5 ps
Corner ss                   ss process, 0.665 V, 125 °C, kr and kc 1.15, time step 2.5 ps
Corner ff                   ff process, 0.735 V, -40 °C, kr and kc 0.85, time step 1.25 ps
Corner crossings            ss at -40 °C, ff at 125 °C and 0.665 V, ss with kr and kc 0.85, ff with kr and kc 1.15
==========================  ======================================================================================

4. Ports
========

4.1 Core ports
--------------

The tables of this section and section 5 were made by reading dcc_core in
`spice/dcc_core.sp`, and dcc_logic and its register map, sequencer, search
and tracker in `rtl/`. The table below gives the ports of the core. Every
input from the logic changes at clk_logic rising edges, except launch_en,
which drops at a falling edge ahead of each search write, and every TDC
output holds still from the strobe until the logic arms the TDC again.

========================  =========  ==========  ===================  =====================================================================================================================
Port                      Direction  Width       Clock domain         Meaning
========================  =========  ==========  ===================  =====================================================================================================================
clk_in                    input      1           CLK_IN               Tile clock. Its rising edge launches pass 1.
rst                       input      1           asynchronous         Active high. Sets the bypass handshake to bypass.
fall_ta, fall_tb, fall_w  input      12, 12, 32  clk_logic            Fall code, turn bits of chain A (even units) and chain B (odd units), weights.
rise_ta, rise_tb, rise_w  input      12, 12, 32  clk_logic            Rise code, the same bits as the fall code.
duty_mode                 input      1           clk_logic            1 runs pass 2 at the fall code as well.
launch_en                 input      1           clk_logic            1 lets each CLK_IN rising edge launch, latched while CLK_IN is low.
tdc_mode                  input      1           clk_logic            1 runs the pulse through the whole line and relaunches it from the far end.
tdc_arm                   input      1           clk_logic            1 arms the one-shot to launch at the next ck_ref edge and strobe at the one after, 0 clears it and the pass counters.
byp_req                   input      1           clk_logic            1 requests CLK_OUT from the bypass path, 0 from the corrected clock.
clk_out                   output     1           CLK_IN or corrected  CLK_OUT, the corrected or bypassed clock.
clk_logic                 output     1           CLK_IN / 4           Logic clock from the TSPC divider on ck_ref.
pd_early                  output     1           clk_logic, falling   Detector decision, 1 where the output replica's rising edge led.
byp_ack                   output     1           asynchronous         1 while the port is on the bypass path.
tq0 to tq25               output     26          TDC strobe           TDC samples of units 0 to 23 (even tap, odd forward node), line input, far end.
pf0, pf1, pm0, pm1        output     2, 2        TDC strobe           Far-end and mid-line pass counters.
supply, ground            supply     2                                0.7 V supply and ground, not named vdd and vss (galdutylock design failures and fixes, 2.2).
========================  =========  ==========  ===================  =====================================================================================================================

4.2 Logic ports
---------------

The table below gives the ports of the logic, whose clk is the core's
clk_logic and pass_far and pass_mid its pf and pm. The parameters are
RECIRC_HALF_UNITS (7), SEED_SCALE (130), HOLD_WINDOW (42), the held-code
window in codes, and AVERAGE_DECISIONS (16).

=======================================  =========  ==========  ================  ================================================================================================
Port                                     Direction  Width       Clock domain      Meaning
=======================================  =========  ==========  ================  ================================================================================================
clk                                      input      1           clk_logic         Logic clock.
rst                                      input      1           asynchronous      Active high. Resets every register and output from time 0, and must span one rising edge of clk.
pd_early                                 input      1           clk, falling      Detector decision from the core.
byp_ack                                  input      1           asynchronous      Bypass acknowledge, retimed by two flops.
tq, pass_far, pass_mid                   input      26, 2, 2    static when read  TDC samples and pass counts, read by the TDC encoder.
reg_address, reg_data, reg_write         input      3, 10, 1    clk               Register port (section 5), taken at a clk rising edge with reg_write high.
fall_ta, fall_tb, fall_w                 output     12, 12, 32  clk               Fall code, reset to code 0 (turn buses at 1, weights at 0).
rise_ta, rise_tb, rise_w                 output     12, 12, 32  clk               Rise code, reset as the fall code.
duty_mode, launch_en, tdc_mode, tdc_arm  output     1 each      clk               Mode bits, 0 at reset.
byp_req                                  output     1           clk               Bypass request, 1 at reset and 0 in lock.
lock                                     output     1           clk               1 in lock, with the port on the corrected clock.
out_of_range                             output     1           clk               1 where a TDC seed or a search leaves the line's range (section 6.5).
=======================================  =========  ==========  ================  ================================================================================================

5. Registers
============

The register block has no read path. rst clears every field except
start_step, which resets to 8. The table below gives the map, and writes to
addresses 6 and 7 are ignored.

=======  ===========  =====================  ==================================================================================================
Address  Register     Field, bits            Meaning
=======  ===========  =====================  ==================================================================================================
0        CONTROL      preset_enable, 0       1 starts the duty search at preset_fall and the phase search at preset_rise, with no TDC.
0        CONTROL      standby_request, 1     1 enters standby and 0 leaves it (section 6.4).
0        CONTROL      preset_track, 2        With preset_enable, starts tracking before lock at preset_fall and preset_rise plus preset_offset.
1        FALL_PRESET  preset_fall, 9 to 0    Fall preset code, 0 to 735.
2        RISE_PRESET  preset_rise, 9 to 0    Rise preset code, 0 to 735.
3        STEP         start_step, 7 to 0     First step of each binary search, in codes. 0 is taken as 1.
4        INSERTION    insertion, 9 to 0      Codes subtracted from the TDC seed, which take up the TDC's constant offset.
5        OFFSET       preset_offset, 6 to 0  Signed offset of -64 to 63 codes, the sum with preset_rise clamped to 0 to 735.
=======  ===========  =====================  ==================================================================================================

The sequencer reads preset_enable, preset_track, preset_fall, preset_rise
and preset_offset once, at the third clk_logic rising edge after rst falls,
where byp_ack is already high and has crossed the two-flop synchroniser. The
port takes one write a cycle, and only writes at the first two rising edges
land in time, so a start from written presets cannot be made through the
register port. In the shipped RTL in Icarus, with FALL_PRESET, RISE_PRESET,
OFFSET and CONTROL written one a cycle from the first edge after reset, the
sequencer left for the TDC at the third edge with preset_enable still 0
(scratch Icarus run on bcfc60f). These fields serve testbenches, which set
them inside the logic, and a chip leaves them at 0.

INSERTION must be written with 208 after every reset, on every chip. Its
reset value 0 does not serve, since the duty search would then start 208
codes long, a replica more than 100 ps late at 3.2 GHz, where the detector
captures nothing at 20 % duty (section 11.2, detector_late_capture). 208
centres the TDC seed on the duty search's end over the range on the
committed tt block tables in `tests/cases/`, which the logic bench and the
view use. The model bench's own tables in the clean-clone sign-off run of
c446309 give 209 at tt, 204 at ss and 213 at ff, and its rows at each corner
use that corner's value (section 8.1). With 208 at every corner the model on
the same tables locked all 45 cases of the range at tt, ss and ff, in at
most 252, 260 and 260 input cycles, and relocked from standby in 52 (model).

6. Operating modes
==================

6.1 Reset and bypass
--------------------

While rst is high CLK_OUT follows CLK_IN through the bypass path, whose 0.5
ns RC average of CLK_IN switches in pull-up legs at low duty and pull-down
legs at high duty, so the input's shorter phase is lengthened at both duties
(section 8.3). The loop reads only the output replica, so it calibrates in
bypass.

The lengthening holds once the average has settled. With CLK_IN started at
80 % duty and the average at 0 V, CLK_OUT's shorter phase in bypass was 1.57
and 0.25 ps shorter than the input's in its first two low phases at tt, 2.51
and 1.23 ps at ss and 0.94 ps in the first at ff. It was longer than the
input's from 0.78 ns after CLK_IN started at tt, 1.1 ns at ss and 0.46 ns at
ff, and within 0.1 ps of its settled lengthening by 2.0, 2.6 and 1.4 ns
(scratch runs of the glitch bench's deck of the clean-clone sign-off run of
c446309 with the average started at 0 V, schematic). No runt row reads these
phases.

The handshake switches CLK_OUT without a runt, but a switch-over holds
CLK_OUT in one phase for more than a period, so one CLK_OUT period can be
dropped. In the glitch bench at 3.2 GHz, at tt, ss and ff and at 20 % and 80
% input duty, the longest CLK_OUT phase around a switch to the corrected
clock lasted 1.09 to 2.05 periods, around the switch to bypass 1.60 to 1.69
periods, and around standby entry 1.60 to 1.69 periods, each a low phase
(clean-clone sign-off run of c446309, schematic).

6.2 Duty and phase search
-------------------------

After reset the TDC makes one launch and one strobe, and the fall code is
seeded with the scaled period less INSERTION, a seed up to HOLD_WINDOW codes
below code 0 clamping at 0. The duty search runs both passes at the fall
code from a step of start_step codes, halves the step on every reversal and
ends at a step of 1 after four reversals. The phase search then runs the
same way on the rise code, seeded from the fall code.

6.3 Tracking and lock
---------------------

The tracker then moves the rise code one step a decision with the port in
bypass. Lock is declared after four tracking reversals with the rise code
within 16 codes of the fall code, and the port moves to the corrected clock.
In lock the fall code follows the rise code's drift averaged over
AVERAGE_DECISIONS decisions, by whole steps only, so a dithering rise code
never moves it. Before lock, sixteen equal decisions in a row or a rise code
held at an end of the line rerun the TDC.

6.4 Standby and relock
----------------------

A standby request moves the port to bypass, and the launches stop and the
codes hold once byp_ack reads high. The sequencer holds its byp_ack
synchroniser clear for two cycles after the request, so an acknowledge left
from an earlier switch-over is never taken, and the launches stop 5 logic
cycles after the request. A standby exit reruns the TDC and keeps the held
codes where the seed lies within HOLD_WINDOW codes of the held fall code,
the TDC's worst decode error plus one unit, so a relock at the same
frequency never reseeds and a change between 1.6 and 3.2 GHz always does.

Standby entry moves the port to bypass through the same handshake, and can
drop one CLK_OUT period as a switch-over does (section 6.1).

6.5 Loss of lock and out of range
---------------------------------

In lock, eight equal decisions in a row are a loss of lock, which returns
the port to bypass and reruns the TDC, and a matching seed restarts the
searches from the held codes. The launches run on until the port is back on
bypass. Before this rerun, as before the rerun in tracking before lock,
tdc_mode rises two logic cycles after launch_en falls, so that the TDC's
ring closes on an empty line (section 7), and the TDC takes two logic cycles
more than at a cold start. A seed more than HOLD_WINDOW codes below code 0
or above code 735, or a search past an end of the line, sets out_of_range,
stops the launches and keeps the port in bypass until rst or a standby exit.

7. Timing of the searches and code updates
==========================================

The table below gives one search step, with E(n) the CLK_IN rising edges and
clk_logic rising at E(4n). The detector races each output rising edge
against the next input edge, captures the result while both inputs are high
and retimes it on the falling edge of clk_logic.

============================  =====================================================================================
Time                          Event
============================  =====================================================================================
E(4n), clk_logic rising       The logic writes the searched code with the line empty and raises launch_en.
First launch after the write  Runs fast (galdutylock design failures and fixes, 2.5), so its race is not used.
E(4n + 4), clk_logic rising   Settle cycle. pd_early still holds the first period's race and is ignored.
E(4n + 6), clk_logic falling  pd_early takes a settled period's race, and launch_en drops so that the line empties.
E(4n + 8), clk_logic rising   pd_early selects the next code, which is written as at E(4n).
============================  =====================================================================================

tdc_mode, which closes the TDC's ring, rises DRAIN_CYCLES (2) clk_logic
cycles after launch_en falls, 2.5 ns or more. The last launch can follow
launch_en's fall by one input period, and its two passes take up to 1.25 ns
at ss (section 8.1), so the line is empty when the ring closes. After reset,
and after a standby of two logic cycles or more, the launches stopped
earlier, and tdc_mode rises at the TDC's first logic cycle.

In tracking launch_en stays high and the codes change by one step at
clk_logic rising edges, during a pass. A step across a unit boundary then
takes two logic cycles, the weight first going up and the turn first going
down, so any mix of old and new bits lands within one step of both
(`tests/logic/code_encode_tb.sv`). Every change reaches the core after the
routed clock-to-output (section 8.4). The launch gate latch needs launch_en
steady from 3 to 13 ps after a CLK_IN rising edge (galdutylock design
failures and fixes, 1.9), which section 11.1 takes up.

8. Electrical characteristics by corner
=======================================

8.1 Rows of the specification
-----------------------------

The table below gives every row of the specification's locked limits and the
project's own rows, with the figures of the clean-clone sign-off run of
c446309 on the circuits and logic of this sheet, which ended SIGNOFF PASS.
The source is the schematic (ngspice with estimated wire loads), the model
on the same bench's tables, the RTL against the model, or the routed logic.
A blank is a corner that the row does not read, and a pair is at 20 % and 80
% duty.

===================  ============================================================  ====================  ============  ============  ============  ===================
Row                  Figure                                                        Limit                 tt            ss            ff            Source
===================  ============================================================  ====================  ============  ============  ============  ===================
lock_tt              Lock at 3.2 GHz and 20 % input duty, tt                       at least 1            1                                         schematic
lock                 Lock at 3.2 GHz and 20 % input duty                           at least 1            1             1             1             schematic
duty                 Output duty after calibration (%)                             48.5 to 51.5          49.83         50.28         49.97         schematic
phase_offset         Static phase offset, magnitude (ps)                           at most 5             0.00          0.68          0.57          schematic
period_jitter        Deterministic period jitter in lock, peak to peak (ps)        at most 6             1.48          1.80          0.34          schematic
power                Analog power at 3.2 GHz in lock (µW)                          at most 1000, tt      534.0         464.5         673.5         schematic
half_period_min      One pass at code 0, CLK_IN to q_rep (ps)                      at most 140.6         97.25         128.62        77.25         schematic
half_period_max      One pass at code 735 (ps)                                     at least 343.8        460.23        623.46        358.62        schematic
rise_delay_max       Two passes at the greatest codes (ps)                         at least 687.5        923.2         1252.3        718.8         schematic
fine_step            Largest step between adjacent codes of units 0 and 1 (ps)     at most 2.5           0.93          1.17          0.79          schematic
monotonic            Smallest step between adjacent codes of units 0 and 1 (ps)    at least 0            0.27          0.43          0.11          schematic
duty_mismatch_low    Lowest duty over the mismatch samples (%)                     at least 47.5         49.31         49.78         49.54         schematic
duty_mismatch_high   Highest duty over the mismatch samples (%)                    at most 52.5          49.78         50.44         49.89         schematic
mismatch_samples     Mismatch samples simulated                                    at least 20           20            20            20            schematic
runt_bypass          Shortest phase at bypass switch-over, over the least allowed  at least 1            1.022, 1.029  1.035, 1.044  1.015, 1.025  schematic
runt_loss            The same at loss of input                                     at least 1            1.225, 1.224  1.215, 1.216  1.236, 1.236  schematic
runt_standby         The same at standby entry                                     at least 1            1.025, 1.028  1.036, 1.044  1.016, 1.024  schematic
lock_range           Cases of 1.6 to 3.2 GHz, 20 to 80 % duty not locked           at most 0             0             0             0             model
lock_range_cases     Cases run over that range                                     at least 35           45            45            45            model
lock_time            Lock from reset, worst case (input cycles)                    at most 600           260           260           260           model
relock_time          Relock from standby, same frequency (input cycles)            at most 80            52            52            52            model
model_agreement      Model against transistors on the correction (%)               at most 20            12.2          14.8          4.1           model and schematic
wide_duty            Cases of 10 to 90 % duty at 1.6 GHz not locked                at most 0, stretch    0 of 9        0 of 9        0 of 9        model
random_jitter        Added random jitter at 3.2 GHz, rms, estimate (ps)            at most 1.2, stretch  0.46          0.71          0.26          schematic
logic_bench          Failed checks of the logic bench, reset test included         at most 0             0                                         RTL against model
logic_cases          Cases run by the logic bench                                  at least 8            24                                        RTL against model
logic_setup          Worst setup slack, slow and fast, 5 % derate (ns)             at least 0            0.0434                                    routed logic
logic_hold           Worst hold slack, slow and fast, 5 % derate (ns)              at least 0            0.0245                                    routed logic
logic_period         Clock period the logic is closed at (ns)                      at most 1.25          1.25                                      routed logic
logic_derate         On-chip variation derate of the timing (%)                    at least 5            5                                         routed logic
logic_route          Violations left by the detailed router                        at most 0             0                                         routed logic
detector_offset_gap  Model's detector offset from the transistors' flip (ps)       at most 0.5           0.38          0.47          0.22          model and schematic
lock_code_gap        Model's lock from the transistors', rise code                 at most 1             0.9           0.1           0.9           model and schematic
write_disturbance    Pass written one step mid-pass, excursion (steps)             at most 1             0.44          0.46          0.62          schematic
tdc_rerun_reading    TDC rerun after loss of lock less cold start (half units)     at most 2             0                                         schematic
runt_bypass_typical  Shortest phase at bypass switch-over, tt and 20 % duty        at least 1            1.022                                     schematic
lock_range_typical   Cases of the lock range not locked, tt alone                  at most 0             0                                         model
===================  ============================================================  ====================  ============  ============  ============  ===================

The model bench's rows lock_range, lock_range_cases, lock_time, relock_time
and wide_duty use each corner's own INSERTION, 209, 204 and 213 at tt, ss
and ff, where a chip writes 208 (section 5).

The rows fine_step and monotonic are read between adjacent codes of unit 0
(codes 0 to 32) on the launch path and of unit 1 (codes 32 to 64) on the
relaunch path, not over every pair of adjacent codes. The line bench also
times one step at each unit boundary, which no row reads.

The last six rows are the project's own, the last two for the planted
faults, which the same run caught (0.957 with the bypass average inverted,
45 of 45 cases with a one-fin ck_ref receiver, 7 failed checks with the
held-code window in 32nds). The flow times the slow and fast library corners
itself, and its other slacks are 0.209 ns of setup at the fast corner and
0.042 ns of hold at the slow corner.

8.2 Closed loop
---------------

The loop bench runs the whole core on transistors with the logic in Icarus
through d_cosim, delayed by the routed clock-to-output, from preset_track at
the model's lock codes with the rise code 6 steps high, and reads the duty,
offset, jitter and power over 16 input cycles after the port's switch. The
model runs from the first decision that read a race of its own codes
(galdutylock design failures and fixes, 2.57), and model_agreement is the
largest difference of the phase errors along the correction over the initial
error, 3.12, 4.99 and 2.72 ps at tt, ss and ff in the sign-off run. The
figures below show both runs, with the compared cycles shaded.

.. figure:: figures/lock_transient_tt.png
   :width: 100%

   Lock transient at tt, 3.2 GHz and 20 % input duty (schematic and model,
   loop bench, clean-clone sign-off run of ac5b6fd, `tools/plot_loop.py`).

.. figure:: figures/lock_transient_ss.png
   :width: 100%

   Lock transient at ss, as above (schematic and model, sign-off run of ac5b6fd).

.. figure:: figures/lock_transient_ff.png
   :width: 100%

   Lock transient at ff, as above (schematic and model, sign-off run of ac5b6fd).

At 1.6 GHz and 80 % duty (`make loop_range`, development runs of 332cd66 on
the circuits and logic of this sheet, schematic and model) every corner
locked, with duty of 49.92, 50.19 and 49.93 %, offset of 0.43, 0.03 and 0.88
ps, jitter of 0.90, 0.81 and 0.42 ps and agreement of 2.0, 1.4 and 18.7 % at
tt, ss and ff. At half the time step (`make loop_half_step`, development
runs of 30484bd, schematic and model) the duty moved by at most 0.21 %, the
offset by 0.14 ps and the jitter by 0.08 ps, which the jitter row carries as
its error, and the agreement at tt rose from 10.1 to 16.6 %.

The whole transistor loop through both searches (`make loop_full`, read by
no row) starts from presets 4 steps below the model's lock codes with the
routed clock-to-output on the logic's outputs. The table below gives its
runs at each corner's one step (development runs of c9859bd, schematic),
with the model's lock codes on the same bench's tables beside them.

==========================================  ============  ============  ============
Figure (full transistor loop)               tt            ss            ff
==========================================  ============  ============  ============
Presets, fall and rise                      108, 108      35, 36        198, 197
Lock declared (ns)                          64.51         62.03         67.00
Codes at lock, fall and rise                112, 112      40, 40        201, 201
Model's lock codes, fall and rise           112, 112      39, 40        202, 201
Output duty (%)                             49.71         50.29         49.74
Static phase offset, magnitude (ps)         0.37          0.15          0.86
Period jitter in lock, peak to peak (ps)    0.83          1.01          0.33
Analog power in lock (µW)                   533.1         465.7         670.8
CPU time, tables and run (minutes)          6.1, 26.9     5.8, 23.3     10.2, 46.1
==========================================  ============  ============  ============

The searches ended within one code of the tracking lock at every corner,
and each run held lock to its end.

8.3 Delay line, output phases and jitter
----------------------------------------

The largest fine steps lie in the first third of a unit, where the
interpolator bows. The figure below gives both passes against code from the
model bench's tables, timed at every unit boundary in its window (thick).

.. figure:: figures/tuning_curve.png
   :width: 100%

   Pass delay against code at 20 % input duty, both passes, at tt, ss and
   ff (schematic, block tables of the model bench, clean-clone sign-off run
   of ac5b6fd, `tools/plot_tuning.py`).

The glitch bench's ratios are the shortest CLK_OUT phase around each event
over 40 % of the period, or over the input's shorter phase in bypass. In the
sign-off run of ac5b6fd (schematic) the bypass path lengthened the shorter
phase by 1.52 to 1.76 ps at tt, 2.40 to 2.62 ps at ss and 1.01 to 1.57 ps at
ff, at both duties with the toggle flop running or stopped, and the mismatch
samples' sigma was 0.13, 0.18 and 0.10 %. The draws follow the netlist's
order, so an edit of a block moves each sample by up to 0.2 %.

ngspice's devices are silent in a transient, so the noise bench estimates
the random jitter from .noise analyses at frozen crossing biases weighed by
charge kicks, and no transient figure is a random jitter. The coarse line
gives most of it.

.. figure:: figures/jitter_by_source.png
   :width: 100%

   Random jitter by source at tt, ss and ff, an estimate (schematic, noise
   bench, clean-clone sign-off run of ac5b6fd, `tools/plot_noise.py`).

8.4 Control logic
-----------------

The logic bench runs the RTL in Icarus around the model on the tt tables in
`tests/cases/`, with no unknown output allowed, through resets, cold starts,
inputs outside the line's range, standby, frequency changes, a phase step, a
loss of lock, a loss of clk_logic, every register and the held-code window.
In the sign-off run of c446309 (RTL against model) each cold start locked at
the model's codes and time, in 212 to 228 input cycles, and rerun_after_loss
relocked in 260 input cycles from the loss of lock with the duty search
restarted from the held fall code. In the same run the flow synthesised the
logic to 8,023 cells and 949 µm², and the routed logic's worst clock-to-
output was 0.281 ns, which the loop bench takes as its logic delay.

The plant gives the TDC a reading 110 half units long wherever tdc_mode
closes the ring before the last launch's two passes have ended, the gap that
the tdc_rerun bench read on the logic before the line drain (galdutylock
design failures and fixes, 3.13). The case rerun_after_loss locks at 3.2 GHz
and 20 % input duty, steps the input to 3.1 GHz and checks that the ring
closes on an empty line and that the duty search restarts from the held fall
code.

The tdc_rerun bench runs the whole transistor core with the logic through
d_cosim twice, from a cold start and from a loss of lock that the cosim
wrapper scripts at the lock codes, each to the TDC's strobe, and decodes
both samples with the logic's encoder. The table below gives its development
runs of bcfc60f (schematic) at 3.2 GHz and 20 % input duty, with the model's
lock codes at ss and ff given as settings. The sign-off runs it at tt alone.

=================================================  ============  ============  ============
Figure                                             tt            ss            ff
=================================================  ============  ============  ============
Codes at the loss of lock                          113, 114      40, 40        201, 201
Cold start's reading (half units)                  88            70            111
Reading after the loss of lock (half units)        88            70            111
launch_en falling to tdc_mode rising (ps)          2502          2500          2503
CPU time (minutes)                                 5.4           5.0           9.2
=================================================  ============  ============  ============

8.5 Block benches
-----------------

The table below gives the short block benches (schematic), launch and
line_quick from development runs of dfc6223, bbpd from development runs on
the detector and deck of e5a91de and div4 from development runs on the
divider and deck of 599e087, which are those of this sheet. The line_quick
steps are taken between adjacent codes 0 to 33, 63 to 65 and 735 to 736 of
the line alone.

============================================================================  ============  ============  ============
Figure                                                                        tt            ss            ff
============================================================================  ============  ============  ============
launch, CLK_IN to pulse and q_rep falling to pulse (ps)                       16.99, 16.92  22.34, 22.82  13.70, 13.35
launch, launch less relaunch at 20 % and 80 % duty, magnitude (ps)            0.07, 0.08    0.48, 0.50    0.35, 0.36
launch, pulse width, and CLK_OUT edge 10 to 90 % (ps)                         29.4, 9.6     42.2, 15.9    22.2, 6.1
launch, ck_ref and qrx receiver skew (ps)                                     1.02          1.19          0.95
line_quick, line alone at code 0 and at the greatest code (ps)                50.96, 411.2  66.62, 559.9  41.40, 322.0
line_quick, largest and smallest step (ps)                                    0.610, 0.220  0.861, 0.173  0.461, 0.153
bbpd, smallest skew read right in all 104 cases, and offset at its pins (ps)  0.10, 0.05    0.32, 0.055   0.06, 0.01
bbpd, retiming instant after the ck_ref edge (ps)                             151           221           112
div4, ratio exactly 4 before and after 50 ns gaps held low and high           1             1             1
div4, ck_ref rising to clk_logic edge, earliest and latest (ps)               23.3, 29.9    31.8, 41.8    18.5, 22.8
============================================================================  ============  ============  ============

9. Benches
==========

9.1 Sign-off benches
--------------------

The table below gives each bench that a row reads, run by `signoff sim
signoff/dcc.toml BENCH --corner CORNER` with stimuli timed from the corner's
own delays, and its driver in `benches/`. Their CPU time is in galdutylock
design failures and fixes, 4.8 and 4.10.

========  =================  =========================================================================  ==============================================================================================================
Bench     Driver             What it runs                                                               Rows
========  =================  =========================================================================  ==============================================================================================================
line      line_bench.py      One pass through the pass path at chosen codes, mid-pass writes            half_period_min, half_period_max, rise_delay_max, fine_step, monotonic, write_disturbance
glitch    glitch_bench.py    Switch-over, loss of input and standby at 20 % and 80 % duty               runt_bypass, runt_loss, runt_standby, runt_bypass_typical
mismatch  mismatch_bench.py  Fixed seeds of delvtrand on the pass path, each with its own calibration   duty_mismatch_low, duty_mismatch_high, mismatch_samples
model     loop_bench.py      Block tables over the sweep window, then the model's sweeps                lock_range, lock_range_cases, lock_time, relock_time, wide_duty, lock_range_typical
loop      loop_bench.py      Its own tables, the transistor run and the model from its start            lock_tt, lock, duty, phase_offset, period_jitter, power, model_agreement, detector_offset_gap, lock_code_gap
noise     noise_bench.py     .noise at each stage's crossing bias, weighed by charge kicks              random_jitter
logic     logic_bench.py     The cases of `benches/logic_cases.py` in Icarus around the model           logic_bench, logic_cases
flow      flow_bench.py      Stock OpenROAD flow on `rtl/`, timed at the slow and fast library corners  logic_setup, logic_hold, logic_period, logic_derate, logic_route
========  =================  =========================================================================  ==============================================================================================================

9.2 Make targets outside the sign-off
-------------------------------------

The table below gives the make targets that no row reads, run at the corner
that CORNER selects (tt by default) unless it says otherwise.

==============  =======================================================================================================================================
Target          What it runs
==============  =======================================================================================================================================
loop_full       The whole transistor loop through both searches from presets below the model's lock codes (section 8.2).
loop_range      The loop bench at 1.6 GHz and 80 % input duty at tt, ss and ff (section 8.2).
loop_half_step  The loop bench at half the corner's time step (section 8.2).
wire_loads      The line, glitch, mismatch, model and loop benches at tt, ss and ff with doubled wire loads (section 9.3).
crossings       The launch, line_quick, bbpd and div4 benches at the corner crossings, the line bench with CROSSINGS_BENCHES=line (section 9.4).
launch          The launch loop of the input buffer, pulse generator and output flop around a stand-in line (section 8.5).
line_quick      The coarse line, interpolator and pass select from a pulse source (section 8.5).
bbpd            The detector over skews in both edge orders at 20 % and 80 % duty (section 8.5).
tdc             The TDC at each period of the range with the logic's encoder, not given here (section 11.1).
tdc_rerun       The TDC's reading after a loss of lock against a cold start's, row tdc_rerun_reading at tt (section 8.4).
div4            The divider across 50 ns gaps in ck_ref (section 8.5).
view            Regenerates the behavioural view's tt table include (section 10).
==============  =======================================================================================================================================

9.3 Margins with doubled wire loads
-----------------------------------

This study stands in for layout. The table below gives each row's margin
inside its limit, in the row's unit, at 0.15 fF and with first the coarse
line's 118 local nets and then every local net at 0.3 fF. A negative margin
is a missed row. "no figure" is a run that gave none, since at ss with every
net doubled two passes at the glitch bench's shortest code no longer fit 3.2
GHz and the loop bench's lock deck finds no q_rep falling edge. The 0.15 fF
column is the clean-clone sign-off run of 03b922b, and the doubled columns
are 30 development runs on the circuits of this sheet with the benches of
59abcc1 to 4d9fdde (schematic, and model for the model bench's rows),
printed by `python3 tools/wire_load_study.py table`.

===================  ==========  ==================  =======  =====================  ===================
Row                  Where       Limit               0.15 fF  Coarse line at 0.3 fF  Every net at 0.3 fF
===================  ==========  ==================  =======  =====================  ===================
lock_tt              tt          at least 1          0        0                      0
lock                 ff          at least 1          0        0                      0
lock                 ss          at least 1          0        0                      no figure
lock                 tt          at least 1          0        0                      0
duty                 ff          48.5 to 51.5 %      1.492    1.37                   1.481
duty                 ss          48.5 to 51.5 %      0.9793   1.039                  no figure
duty                 tt          48.5 to 51.5 %      1.382    1.405                  0.9361
phase_offset         ff          at most 5 ps        4.526    4.84                   4.505
phase_offset         ss          at most 5 ps        3.679    4.315                  no figure
phase_offset         tt          at most 5 ps        4.831    4.462                  3.974
period_jitter        ff          at most 6 ps        5.253    4.766                  5.01
period_jitter        ss          at most 6 ps        4.261    3.974                  no figure
period_jitter        tt          at most 6 ps        4.523    5.002                  4.618
power                tt          at most 1000 uW     466.1    448.9                  398.8
half_period_min      ff          at most 140.6 ps    63.35    61.3                   56.1
half_period_min      ss          at most 140.6 ps    11.98    7.299                  -6.64
half_period_min      tt          at most 140.6 ps    43.35    40.23                  31.77
half_period_max      ff          at least 343.8 ps   14.82    50.71                  56.11
half_period_max      ss          at least 343.8 ps   279.7    388.2                  402.8
half_period_max      tt          at least 343.8 ps   116.4    179.3                  188.3
rise_delay_max       ff          at least 687.5 ps   31.25    103                    114.5
rise_delay_max       ss          at least 687.5 ps   564.8    781.9                  813.3
rise_delay_max       tt          at least 687.5 ps   235.7    361.5                  380.5
fine_step            ff          at most 2.5 ps      1.71     1.694                  1.624
fine_step            ss          at most 2.5 ps      1.329    1.025                  -0.2271
fine_step            tt          at most 2.5 ps      1.567    1.449                  1.284
monotonic            ff          at least 0 ps       0.1073   0.221                  0.1228
monotonic            ss          at least 0 ps       0.4253   -0.02725               -0.21
monotonic            tt          at least 0 ps       0.2696   0.1824                 0.3334
duty_mismatch_low    ff          at least 47.5 %     2.035    2.009                  1.89
duty_mismatch_low    ss          at least 47.5 %     2.282    2.277                  3.49
duty_mismatch_low    tt          at least 47.5 %     1.812    1.743                  1.599
duty_mismatch_high   ff          at most 52.5 %      2.606    2.573                  2.677
duty_mismatch_high   ss          at most 52.5 %      2.06     2.013                  0.5542
duty_mismatch_high   tt          at most 52.5 %      2.715    2.662                  2.752
mismatch_samples     ff          at least 20         0        0                      0
mismatch_samples     ss          at least 20         0        0                      0
mismatch_samples     tt          at least 20         0        0                      0
runt_bypass          ff din=0.2  at least 1          0.01465  0.01453                0.01381
runt_bypass          ff din=0.8  at least 1          0.02471  0.02479                0.02604
runt_bypass          ss din=0.2  at least 1          0.03527  0.03529                no figure
runt_bypass          ss din=0.8  at least 1          0.04426  0.04413                no figure
runt_bypass          tt din=0.2  at least 1          0.02199  0.02125                0.02171
runt_bypass          tt din=0.8  at least 1          0.02881  0.02893                0.03283
runt_loss            ff din=0.2  at least 1          0.2359   0.2428                 0.2223
runt_loss            ff din=0.8  at least 1          0.236    0.2425                 0.2223
runt_loss            ss din=0.2  at least 1          0.215    0.2257                 no figure
runt_loss            ss din=0.8  at least 1          0.2156   0.2254                 no figure
runt_loss            tt din=0.2  at least 1          0.2247   0.2367                 0.2173
runt_loss            tt din=0.8  at least 1          0.2241   0.2364                 0.2181
runt_standby         ff din=0.2  at least 1          0.01636  0.01627                0.01533
runt_standby         ff din=0.8  at least 1          0.02405  0.02408                0.02585
runt_standby         ss din=0.2  at least 1          0.03639  0.03642                no figure
runt_standby         ss din=0.8  at least 1          0.04378  0.04366                no figure
runt_standby         tt din=0.2  at least 1          0.02531  0.02396                0.0226
runt_standby         tt din=0.8  at least 1          0.02801  0.02813                0.03266
lock_range           ff          at most 0           0        0                      0
lock_range           ss          at most 0           0        0                      -13
lock_range           tt          at most 0           0        0                      0
lock_range_cases     ff          at least 35         10       10                     10
lock_range_cases     ss          at least 35         10       10                     10
lock_range_cases     tt          at least 35         10       10                     10
lock_time            ff          at most 600 cycles  340      340                    340
lock_time            ss          at most 600 cycles  340      348                    340
lock_time            tt          at most 600 cycles  340      348                    340
relock_time          ff          at most 80 cycles   28       28                     28
relock_time          ss          at most 80 cycles   28       28                     28
relock_time          tt          at most 80 cycles   28       28                     28
model_agreement      ff          at most 20 %        15.42    16.9                   1.735
model_agreement      ss          at most 20 %        6.614    6.937                  no figure
model_agreement      tt          at most 20 %        6.648    10.6                   10.86
wide_duty            ff          at most 0           0        0                      0
wide_duty            ss          at most 0           0        0                      0
wide_duty            tt          at most 0           0        0                      0
write_disturbance    ff          at most 1           0.3755   0.5499                 0.295
write_disturbance    ss          at most 1           0.535    0.7666                 0.2695
write_disturbance    tt          at most 1           0.5639   0.4677                 0.2912
lock_range_typical   tt          at most 0           0        0                      0
runt_bypass_typical  tt din=0.2  at least 1          0.02199  0.02125                0.02171
===================  ==========  ==================  =======  =====================  ===================

9.4 Corner crossings
--------------------

Each block's shortest bench was run outside CI at the crossings of section
3, with kc alone on the decks that hold no resistor, and every block works
at each, the line bench meeting every locked row. The table below gives the
main figures of the crossings development runs of 599e087 on the circuits
and decks of this sheet (schematic), beside each plain corner, and `python3
tools/crossings.py table` writes them all in `build/crossings/table.rst`.
The line bench's steps cover the codes of the rows fine_step and monotonic
(section 8.1), and line_quick's those of section 8.5.

===============================================  ============  ============  ==================  ============  ===================  ==================
Figure                                           ss            ss, -40 °C    ss, kr and kc 0.85  ff            ff, 125 °C, 0.665 V  ff, kr and kc 1.15
===============================================  ============  ============  ==================  ============  ===================  ==================
launch, CLK_IN to pulse (ps)                     22.34         18.90         21.84               13.70         17.28                13.96
launch, shortest CLK_OUT phase (ps)              70.66         67.11         70.54               64.26         66.81                64.25
launch, switched, hold and restart checks        1, 1, 1       1, 1, 1       1, 1, 1             1, 1, 1       1, 1, 1              1, 1, 1
line_quick, code 0 and greatest code (ps)        66.62, 559.9  55.60, 442.4  62.80, 528.9        41.40, 322.0  51.68, 432.4         43.44, 336.0
line_quick, largest and smallest step (ps)       0.861, 0.173  0.654, 0.239  0.797, 0.146        0.461, 0.153  0.635, 0.105         0.489, 0.175
bbpd, wrong decisions and right from (ps)        0, 0.32       0, 0.20       0, 0.32             0, 0.06       0, 0.11              0, 0.06
bbpd, offset (ps)                                0.055         0.090         0.055               0.010         0.060                0.010
div4, ratio and latest delay (ps)                1, 41.81      1, 35.24      1, 36.84            1, 22.82      1, 27.79             1, 25.22
line, one pass at code 0 and at code 735 (ps)    128.6, 623.5  108.0, 497.1  121.8, 589.6        77.25, 358.6  96.89, 478.3         80.66, 374.0
line, two passes at the greatest codes (ps)      1252.3        997.8         1183.3              718.8         959.1                750.1
line, largest and smallest step (ps)             1.17, 0.425   1.07, 0.280   1.11, 0.392         0.790, 0.107  0.946, 0.075         0.815, 0.168
line, write during a pass, excursion (steps)     0.465         0.593         0.359               0.625         0.474                0.692
===============================================  ============  ============  ==================  ============  ===================  ==================

10. Behavioural view
====================

`view/dcc_view.sv` is a behavioural SystemVerilog view of the whole
corrector for SoC simulation. Its top level, dcc_view, holds the logic of
`rtl/` and, in place of the core, dcc_view_core, which turns the codes into
pass delays from one corner's block tables at a precision of 1 fs. It
compiles with `iverilog -g2012 -I view view/dcc_view.sv rtl/*.sv`, has the
ports clk_in, rst, the register port, clk_out, clk_logic, lock and
out_of_range, and needs rst over five CLK_IN cycles and INSERTION written
with TABLES_INSERTION (208 for the tt tables). `make view` regenerates the
include `view/dcc_view_tables_tt.svh`, the only one committed, and
DCC_VIEW_TABLES selects another. In the run of `tests/test_view.py` at
9c2d213, whose view, model and tables are those of this sheet (view and
model), the view locked at the model's cycle and codes at 1.6, 2.4 and 3.2
GHz with 20, 50 and 80 % input duty, with CLK_OUT duty of 49.29 to 49.96 %
within 0.0001 % of the model's, and at 1.0 and 5.2 GHz both set out_of_range
at the same cycle.

11. Limitations
===============

11.1 What is left out
---------------------

Nothing analog is drawn on ASAP7, so the design is pre-layout, with no
layout, extracted netlist, DRC, LVS or layout fault, and the study of
section 9.3 stands in for layout. Every figure rests on predictive models
and ideal resistors and capacitors. The random jitter is an estimate, which
leaves out flicker noise below 1 MHz, supply and substrate noise, the
logic's writes and the loop's dither.

The transistor loop rows are judged at 3.2 GHz and 20 % input duty alone.
The tdc bench's runs, made before the input buffer's last change, were not
repeated, so its figures are not given. The model has no noise, metastability or
writes during a pass. The view has one corner's tables and no supply or
temperature, leaves out the passes' shift on the corrected clock, the fast
first launch after a pause, the detector's loss of a late q_rep and the
bypass lengthening, and its test runs no standby, loss of lock or corner
other than tt. The logic bench holds its inputs through the loss of
clk_logic, so it exercises no relock there, and its plant adds the one gap
measured at tt, 3.2 GHz and 20 % duty to any reading whose ring closed on a
pass, whatever the period.

The flow runs no LVS, since its make lvs fails as installed, no IR drop
analysis and no antenna repair, for which the kit has no diode cell. At ff
the divider's first_charge node sits at 0.669 V while ck_ref is held low
(div4 development run on 599e087, schematic), a static current not examined.
No timing check places launch_en, which reaches the core about one 3.2 GHz
period after its clk_logic edge, against the launch gate's hold window
during the searches, though the full loops of section 8.2 ran through them
with the routed delay. The release check ended SIGNOFF PASS on the clean clone of ac5b6fd.

11.2 Open findings
------------------

The table below gives every item of `signoff/pending`, none of them a gating
row, with sections of galdutylock design failures and fixes in brackets.

=====================  =====================================================================================================================================================================
Item                   Finding
=====================  =====================================================================================================================================================================
wire_load_study        At ss with every wire load doubled, and in the smallest fine step with the coarse line's doubled, rows are missed (section 9.3).
port_switch_period     The switch to the corrected clock holds CLK_OUT low about two periods at 80 % duty at tt and ss, against 1.09 to 1.69 elsewhere, cause unknown (section 6.1, 2.54).
relaunch_mid_duty      At 2.4 GHz, 50 % duty and ss the relaunch runs 4.3 ps slower than the model bench's rows (loop bench development run of 9b76754, schematic, 2.55).
range_agreement_row    The loop at 1.6 GHz and 80 % is read by no row for its CPU time, and its flip point gap at ff, 0.69 ps in the runs of 332cd66, exceeds 0.5 ps.
loop_cpu_time          The loop bench is over its planned CPU caps (4.1 to 4.7, 4.10, 4.11).
bench_cpu_time         The model bench is over its planned CPU cap, since it measures its own tables, and the flow and noise benches over theirs in the run of c446309 (4.10, 4.11).
bypass_lengthening     The bypass path lengthens the shorter phase by more than the planned 1 to 2 ps at ss (1.21).
detector_late_capture  A q_rep late by 60 ps or more at 20 % duty is not captured, which the searches avoid (scratch run at tt, schematic, 1.16).
line_stage_budget      The line alone at code 0 takes 50.96 ps at tt against its 47 ps stage budget (section 8.5).
fine_step_budget       The largest fine step at ss exceeds the plan's 0.95 ps for the duty and jitter budgets (1.13, 2.30).
time_step_error        With the default charge tolerance a pass reads up to 2.8 ps long at tt against a 0.25 ps step, alike in every deck of a corner (launch bench development runs, 2.38).
launch_enable_window   No timing check places launch_en against the launch gate's hold window during the searches (1.9).
race_history           A lock deck race near the flip point reads by the races before it, by up to 0.5 ps, cause not found (4.7).
=====================  =====================================================================================================================================================================
