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
commit 03b922b with an empty HOME (the CI run named below).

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
| Output duty | 49.88 % | 50.52 % | 50.01 % | 48.5 to 51.5 % | loop |
| Static phase offset, magnitude | 0.17 ps | 1.32 ps | 0.47 ps | 5 ps at most | loop |
| Period jitter, deterministic, peak to peak | 1.48 ps | 1.74 ps | 0.75 ps | 6 ps at most | loop |
| Analog power in lock | 533.9 µW | | | 1000 µW at most, tt | loop |
| Model against transistors on the tracker's correction | 13.4 % | 13.4 % | 4.6 % | 20 % at most | loop, model and transistors |
| Shortest output phase at switch-over, 20 % and 80 % duty, over the least allowed | 1.022, 1.029 | 1.035, 1.044 | 1.015, 1.025 | 1 at least | glitch |
| Same at loss of input | 1.225, 1.224 | 1.215, 1.216 | 1.236, 1.236 | 1 at least | glitch |
| Same at standby entry | 1.025, 1.028 | 1.036, 1.044 | 1.016, 1.024 | 1 at least | glitch |
| Lowest and highest duty over 20 mismatch samples | 49.31, 49.78 % | 49.78, 50.44 % | 49.54, 49.89 % | 47.5 to 52.5 % | mismatch |
| Logic bench failed checks and cases (model) | 0 of 23 | | | 0, and 8 cases at least | logic |

The loop bench is the specification's single closed-loop run at 3.2 GHz and
20 % input duty. It takes the block tables at its corner, the bypass rows
and TDC ring shared with the model bench and a lock deck of its own, finds the
model's lock codes on them, and starts the whole core on transistors, with
the logic in Icarus through d_cosim, in tracking before lock at those codes
with the rise code 8 steps high. The logic reaches lock by its own rule of
four tracking reversals, moves the port to the corrected clock, and the run
goes on for 16 input cycles on the corrected clock, which give the duty,
offset, jitter and power. A run that has not locked by then reads locked 0
and fails the lock row.
The model runs from the same start and takes each cycle's passes in that
cycle's port mode. Every deck of a corner runs at one maximum time step,
2.5 ps at tt and ss and 1.25 ps at ff, with no fallback. The loop's lock
codes and the model's lie within one code of each other, and the model's
detector offset lies within 0.30, 0.43 and 0.18 ps of the transistors' flip
point at tt, ss and ff.

The figure below shows the tt run, its codes and its output phase error per
logic cycle beside the model's.

![Lock transient at tt](doc/figures/lock_transient_tt.png)

The whole transistor loop through both searches (`make loop_full`, read by
no row) held lock at tt, ss and ff, with its searches ending within one
code of the tracking lock, in development runs on the circuits and logic of
192fc63. Its figures are in section 4.3 of the datasheet.

The table below gives the CPU time of each bench a corner, one ngspice
thread, as the benches print them in the sign-off run above, against the
plan's caps (twice these at ff). At each corner the loop bench measured the
bypass rows and TDC ring that it shares with the model bench, and the model
bench read them.

| Bench | tt | ss | ff | Cap at tt and ss |
| --- | --- | --- | --- | --- |
| loop (tables, transistor run) | 14.9 min (6.3, 8.6) | 13.6 min (5.8, 7.8) | 27.7 min (11.0, 16.7) | 12 min (4, 8) |
| model (tables, sweeps) | 1.0 min | 0.9 min | 1.4 min | 4 min |
| line | 5.0 min | 5.3 min | 6.7 min | 7 min |
| mismatch | 5.9 min | 5.4 min | 9.4 min | 7 min |
| glitch, both duties | 3.3 min | 3.0 min | 5.4 min | 4 min |
| logic | 0.1 min | | | 2 min once |

The planted faults took 2.1 (glitch), 6.0 (model) and 0.1 (logic)
CPU-minutes. The whole `.ci/run` of that clean clone, build, tests and
sign-off with its three planted faults, ended SIGNOFF OPEN and exited 0 in
36.8 minutes on 8 cores and 118.4 CPU-minutes (user and system time by
`/usr/bin/time`). Two development OpenROAD runs shared the machine for part
of it. Its spec stage took 1,795 s and its fault stage 361 s. That is within
the 150 CPU-minutes allowed, about an hour on a two-core machine against
CI's 120 minutes, but over the 35 minutes on 8 cores, because the loop bench
at ff is one chain of its tables, lock deck and transistor run (27.7
CPU-minutes). The loop bench is over its cap at every corner, and it and the
wall time are listed in `signoff/pending`. The clean-clone run of 192fc63
before these cuts took 212.1 CPU-minutes. The CPU time of the same decks
varies between runs on this machine: the loop bench's tables and transistor
run at tt took 9.1 and 15.7 CPU-minutes in that run and 5.2 and 8.6 in a
fresh-clone run of the same decks on b5eda55. A later clean-clone `.ci/run`
of 596603d, whose decks are the same as 03b922b's, gave the same figures in
128.2 CPU-minutes and 35.3 minutes on 8 cores with nothing else running,
with the loop bench at 16.9, 15.2 and 29.8 CPU-minutes at tt, ss and ff.

The core holds 1,956 transistors (`python3 -m galdutylock.netlist`). The
block benches' figures are in section 4 of the galdutylock duty-cycle
corrector datasheet in `doc/`. The findings of the plan's reviews, with the
test or run that covers each, are in the galdutylock design review record,
and the design failures met on the way are in galdutylock design failures
and fixes, both in `doc/`. Not built yet are the noise bench, the logic's
OpenROAD flow and the corner crossings, each listed with its reason in
`signoff/pending`. Nothing analog is drawn on ASAP7, so the design has no
layout and no layout fault. The wire-load study of section 4.12 of the
datasheet stands in for layout, and its misses at ss with every wire load
doubled are listed in `signoff/pending`.

## 3. Tools

The project's sign-off is `signoff` (installed on the machine image), which
the project does not write or wrap. Its last line is the verdict, and only
SIGNOFF PASS is signed off. The machine image also provides ngspice 45 with
the XSPICE d_cosim model, Icarus Verilog 13 and the ASAP7 kit under
`$PDK_ROOT`. Python 3 runs the measurement scripts and tests, with numpy,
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
section 4.3 of the datasheet. `make plots`
redraws the lock transient from the last `make lock` at tt, and `.ci/run` is
the continuous integration script. The sign-off runs only the benches that a
row reads, so the block benches run through their make targets.
