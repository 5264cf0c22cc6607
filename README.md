<!-- ========================================================================
     README.md                  galdutylock duty-cycle corrector overview
     ======================================================================== -->

# galdutylock

galdutylock is an all-digital duty-cycle corrector for the fabric clock of a
network-on-chip tile on ASAP7. It takes CLK_IN at 1.6 to 3.2 GHz with 20 to
80 % duty and gives CLK_OUT at 50 % duty with its rising edge aligned to the
input's. It runs from 0.7 V ±5 % over -40 to 125 °C. The design is
pre-layout on the kit's predictive models.

Every output period is made of two passes of one pulse through one delay line.
An input rising edge launches pass 1, which runs at the fall code and toggles
the output low. That falling edge is re-launched through a receiver identical
to the input's, and pass 2 runs at the rise code and toggles the output high
at the next input edge. A bang-bang detector compares the output's rising
edge with the next input edge. The duty search runs both passes at the fall
code until two passes fill one period, so the insertion delay cancels. The
phase search then trims the rise code, and tracking follows drift in lock.

## 1. Block diagram

The figure below shows the blocks of the core and the nets between them.

```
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
```

## 2. Results

Every figure below is from the schematic on the kit's predictive models
unless it says model. The table below gives the rows of the specification
at each corner, from the whole sign-off run of `.ci/run` in a clean clone of
commit d4b6bc8 with an empty HOME, which ended SIGNOFF PASS.

| Figure | tt | ss | ff | Limit | Bench |
| --- | --- | --- | --- | --- | --- |
| One pass at code 0, CLK_IN to q_rep | 97.2 ps | 128.6 ps | 77.3 ps | 140.6 ps at most | line |
| One pass at code 735 | 460.2 ps | 623.5 ps | 358.6 ps | 343.8 ps at least | line |
| Two passes at the greatest codes | 923.2 ps | 1252.3 ps | 718.8 ps | 687.5 ps at least | line |
| Largest fine step | 0.93 ps | 1.17 ps | 0.79 ps | 2.5 ps at most | line |
| Smallest fine step | 0.27 ps | 0.43 ps | 0.11 ps | 0 at least | line |
| Write during a pass, excursion | 0.44 step | 0.46 step | 0.62 step | 1 step at most | line |
| Cases that fail to lock, 1.6 to 3.2 GHz, 20 to 80 % | 0 of 45 | 0 of 45 | 0 of 45 | 0 | model bench, model |
| Lock from reset, worst case | 260 cycles | 260 cycles | 260 cycles | 600 at most | model bench, model |
| Relock from standby | 52 cycles | 52 cycles | 52 cycles | 80 at most | model bench, model |
| Cases that fail to lock, 10 to 90 % at 1.6 GHz | 0 of 9 | 0 of 9 | 0 of 9 | 0, stretch | model bench, model |
| Transistor loop reaches and holds lock | 1 | 1 | 1 | 1 | loop |
| Output duty | 49.83 % | 50.28 % | 49.99 % | 48.5 to 51.5 % | loop |
| Static phase offset, magnitude | 0.02 ps | 0.67 ps | 0.52 ps | 5 ps at most | loop |
| Period jitter, deterministic, peak to peak | 1.50 ps | 1.80 ps | 0.34 ps | 6 ps at most | loop |
| Analog power in lock | 534.0 µW | | | 1000 µW at most, tt | loop |
| Model against transistors on the tracker's correction | 12.2 % | 14.6 % | 4.2 % | 20 % at most | loop, model and transistors |
| Random jitter added at 3.2 GHz, rms, an estimate | 0.46 ps | 0.71 ps | 0.26 ps | 1.2 ps at most, stretch | noise |
| Shortest output phase at switch-over, 20 % and 80 % duty, over the least allowed | 1.022, 1.029 | 1.035, 1.044 | 1.015, 1.025 | 1 at least | glitch |
| Same at loss of input | 1.225, 1.224 | 1.215, 1.216 | 1.236, 1.236 | 1 at least | glitch |
| Same at standby entry | 1.025, 1.028 | 1.036, 1.044 | 1.016, 1.024 | 1 at least | glitch |
| Lowest and highest duty over 20 mismatch samples | 49.31, 49.78 % | 49.78, 50.44 % | 49.54, 49.89 % | 47.5 to 52.5 % | mismatch |
| Logic bench failed checks and cases (model) | 0 of 23 | | | 0, and 8 cases at least | logic |
| Routed logic at 1.25 ns, worst setup and hold slack, slow and fast corners, 5 % derate | 0.049, 0.025 ns | | | 0 at least | flow |
| Violations left by the detailed router | 0 | | | 0 | flow |

The loop bench is the specification's single closed-loop run at 3.2 GHz and
20 % input duty. It measures its own block tables at its corner, in its own
run folder, with a lock deck of its own, finds the model's lock codes on
them, and starts the whole core on transistors, with the logic in Icarus
through d_cosim, in tracking before lock at those codes with the rise code
6 steps high. The logic's outputs reach the core after the routed logic's
slow-corner clock-to-output, 0.2798 ns in the flow bench's development run
of 03a6002, so the first decision of the run reads no race of its own
codes, and the comparison starts at the first decision that does. The
logic reaches lock by its own rule of four tracking reversals and moves the
port to the corrected clock, and the run ends 18.5 input periods later,
which hold the window of 16 input cycles that gives the duty, offset,
jitter and power. A run that has not locked by the model's lock time and
five logic cycles reads locked 0 and fails the lock row. The model runs
from the same start and takes each cycle's passes in that cycle's port
mode. Every deck of a corner runs at one maximum time step, 2.5 ps at tt
and ss and 1.25 ps at ff, with no fallback. `make loop_range` runs the same
bench at 1.6 GHz and 80 % input duty, and `make loop_half_step` at half the
step (datasheet sections 4.3.1 and 4.3.2).

The figure below shows the tt run, its codes and its output phase error per
logic cycle beside the model's. Section 4.3 of the datasheet gives the ss
and ff runs.

![Lock transient at tt](doc/figures/lock_transient_tt.png)

The whole transistor loop through both searches (`make loop_full`, read by
no row) held lock at tt, ss and ff, with its searches ending within one
code of the tracking lock, in development runs on the circuits and logic of
192fc63. Its figures are in section 4.3 of the datasheet. The logic's next
states have since been restructured for timing with the same cycle
behaviour, which the logic bench checks against the model.

The noise bench's random jitter is an estimate from .noise analyses at
frozen crossing biases weighed by charge-kick sensitivities (datasheet
section 4.13). The flow bench runs the stock OpenROAD flow on the logic at
1.25 ns (datasheet section 4.14). With a die filled at 55 %, M2 and M3
mostly kept for pin access, the detailed router's passes on larger workers
without its two full rip-ups, and the steps that time the design on one
thread, a development run of 03a6002 took 12.6 CPU-minutes, within 15 and
over the plan's 12, against 31.3 in the sign-off run above (galdutylock
design failures and fixes, 3.12). Each block's shortest bench ran at slow and cold,
fast and hot at low supply, and with the passives against the transistors,
and every block worked at each (datasheet section 4.15).

The table below gives the CPU time of each bench a corner, one ngspice
thread or, for the flow's detailed router, two threads, as the benches
print them in the sign-off run above, against the plan's caps (twice these
at ff).

| Bench | tt | ss | ff | Cap at tt and ss |
| --- | --- | --- | --- | --- |
| loop (tables, transistor run) | 13.6 min (5.8, 7.8) | 12.5 min (5.8, 6.8) | 23.5 min (9.4, 14.1) | 12 min (4, 8) |
| model (tables, sweeps) | 5.5 min | 4.8 min | 9.3 min | 4 min |
| line | 5.0 min | 5.5 min | 7.0 min | 7 min |
| mismatch | 6.1 min | 5.5 min | 9.8 min | 7 min |
| glitch, both duties | 3.2 min | 2.9 min | 5.8 min | 4 min |
| noise | 2.7 min | 2.5 min | 3.9 min | 3 min |
| logic | 0.1 min | | | 2 min once |
| flow | 11.8 min | | | 12 min once |

The planted faults took 1.6 (glitch), 4.9 (model) and 0.1 (logic)
CPU-minutes, and each was caught. The whole `.ci/run` of that clean clone,
build, 635 tests beside the sign-off, and the sign-off with its three
planted faults, ended SIGNOFF PASS and exited 0 in 26.1 minutes on 8 cores
and 149.4 CPU-minutes (user and system time by `/usr/bin/time`), within the
30 minutes and 170 CPU-minutes allowed, with nothing else on the machine.
Its spec stage took 1,407 s and its fault stage 143 s. The loop bench's
tables at tt and ss and the model bench at every corner, which now measure
their own tables, are over their caps and listed in `signoff/pending`.

The release check, `signoff run signoff/dcc.toml --release`, ran once on a
clean clone of the earlier commit 26f640d, with nothing else on the
machine, and ended SIGNOFF PASS with exit 0. It has not been run on
d4b6bc8. No row of the specification is open. The project's own open items
in `signoff/pending`, which are run-time caps and design findings beyond
the rows, are listed with their best figures and recorded attempts in
section 6 of the datasheet.

The core holds 1,956 transistors (`python3 -m galdutylock.netlist`). The
block benches' figures are in section 4 of the galdutylock duty-cycle
corrector datasheet in `doc/`, and its section 6 lists every open item with
its best figure and the attempts recorded on it. The findings of the plan's
reviews, with the test or run that covers each, are in the galdutylock
design review record, and the design failures met on the way are in
galdutylock design failures and fixes, both in `doc/`. Nothing analog is
drawn on ASAP7, so the design has no layout and no layout fault. The
wire-load study of section 4.12 of the datasheet stands in for layout, and
its misses at ss with every wire load doubled are listed in
`signoff/pending`. The behavioural view for SoC simulation is
`view/dcc_view.sv` (datasheet section 7).

## 3. Tools

The project's sign-off is `signoff` (installed on the machine image), which
the project does not write or wrap. Its last line is the verdict, and only
SIGNOFF PASS is signed off. The machine image also provides ngspice 45 with
the XSPICE d_cosim model, Icarus Verilog 13, the ASAP7 kit under
`$PDK_ROOT`, and the stock OpenROAD flow scripts under `$FLOW_HOME` with
Yosys, OpenROAD and KLayout, which the flow bench runs. Python 3 runs the measurement scripts and tests, with numpy,
matplotlib, pytest and cocotb from PyPI. cocotb drives the control logic in
Icarus in the logic bench.

## 4. Use

Two commands do all the set-up and the main job.

```
make lock    # builds the logic and runs the closed loop at the typical corner
make test    # the project's own tests (what CI runs before the sign-off)
```

Both install numpy, matplotlib, pytest and cocotb from `requirements.txt`
into `build/venv` on first use. `make check` runs the whole sign-off. `make
line`, `make glitch`, `make mismatch` and `make model` run those benches at
one corner (`CORNER=ss`), `make logic_bench` runs the logic bench, and `make
bbpd`, `make tdc`, `make div4`, `make launch` and `make line_quick` the block
benches. `make wire_loads` runs the line, glitch, mismatch, model and loop
benches at tt, ss and ff with the coarse line's wire loads doubled and then
with every wire load doubled (`BENCHES="line model"` picks some, `JOBS=4`
sets how many run at once), and `python3 tools/wire_load_study.py table
build/signoff/dcc/spec/values.csv` prints the margin table of the datasheet
from those runs and a whole sign-off run. `make loop_full` runs the whole transistor loop through both
searches at one corner (read by no row). Its runs at tt, ss and ff are in
section 4.3 of the datasheet. `make flow` runs the flow bench and `make noise`
the noise bench at one corner. `make loop_range` runs the loop bench at
1.6 GHz and 80 % input duty at tt, ss and ff (`LOOP_RANGE_JOBS=3` runs the
corners side by side), and `make loop_half_step` the loop bench at half the
corner's step. The loop bench takes `--at frequency_ghz=`, `--at din=` and
`--at logic_delay=` (in seconds) through `signoff sim`. `make crossings` runs the launch, line_quick, bbpd and
div4 benches at the corners' crossings (`CROSSINGS_BENCHES=line` adds the
line bench). `make plots` redraws the tuning curve and the lock transients
at tt, ss and ff from the last `make check` (`RUN=` another sign-off run
folder), and `make noise_plot` the jitter by source from noise runs
(`NOISE_RUNS=`). `.ci/run` is the continuous integration script. The sign-off runs only the benches that a
row reads, so the block benches run through their make targets.
