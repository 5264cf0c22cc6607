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
that the line, model and loop benches print, at each corner, from the whole
sign-off run of `.ci/run` in a clean clone of commit 7b12899 with an empty
HOME.

| Figure | tt | ss | ff | Limit | Run |
| --- | --- | --- | --- | --- | --- |
| One pass at code 0, CLK_IN to q_rep | 96.3 ps | 127.1 ps | 77.1 ps | 140.6 ps at most | line bench |
| One pass at code 735 | 458.5 ps | 621.7 ps | 361.1 ps | 343.8 ps at least | line bench |
| Two passes at the greatest codes | 920.6 ps | 1249.4 ps | 724.6 ps | 687.5 ps at least | line bench |
| Largest fine step | 0.97 ps | 1.17 ps | 0.95 ps | 2.5 ps at most | line bench |
| Smallest fine step | 0.29 ps | 0.39 ps | 0.08 ps | 0 at least | line bench |
| Write during a pass, excursion | 0 step | 0.16 step | 0.31 step | 1 step at most | line bench |
| Cases that fail to lock, 1.6 to 3.2 GHz, 20 to 80 % | 0 of 45 | 0 of 45 | 0 of 45 | 0 | model bench, model |
| Lock from reset, worst case | 140 cycles | 140 cycles | 140 cycles | 600 at most | model bench, model |
| Relock from standby | 60 cycles | 60 cycles | 60 cycles | 80 at most | model bench, model |
| Cases that fail to lock, 10 to 90 % at 1.6 GHz | 0 of 9 | 0 of 9 | 0 of 9 | 0, stretch | model bench, model |
| Settling run locks through both searches | 1 | 1 | 1 | 1 | loop bench, settling run |
| Settling run's settled codes (fall, rise) | 115, 111 | 38, 41 | 203, 198 | | loop bench, settling run |
| Transistor run holds lock | 1 | 1 | 0, unmet | 1 | loop bench, transistor run |
| Output duty | 50.09 % | 49.64 % | none | 48.5 to 51.5 % | loop bench, transistor run |
| Static phase offset, magnitude | 0.55 ps | 1.57 ps | none | 5 ps at most | loop bench, transistor run |
| Period jitter, deterministic, peak to peak | 1.42 ps | 1.69 ps | none | 6 ps at most | loop bench, transistor run |
| Analog power in lock | 511.2 µW | | | 1000 µW at most, tt | loop bench, transistor run |
| Model against transistors on the tracker's correction | 42.9 %, unmet | 43.0 %, unmet | none | 20 % at most | loop bench, model and transistor run |

The table below gives the rows that the glitch, mismatch and logic benches
print, from their development runs named in sections 4.9 to 4.11 of the
datasheet (glitch bench on the circuits of a6dbc28, mismatch bench on an
input buffer whose bypass chain was then being built, logic bench on
3d32cd8).

| Figure | tt | ss | ff | Limit | Run |
| --- | --- | --- | --- | --- | --- |
| Shortest output phase at switch-over, 20 % and 80 % duty, over the least allowed | 1.029, 1.079 | 1.033, 1.098 | 1.021, 1.057 | 1 at least | glitch bench |
| Same at loss of input | 1.217, 1.211 | 1.226, 1.243 | 1.239, 1.230 | 1 at least | glitch bench |
| Same at standby entry | 1.031, 1.026 | 1.035, 1.043 | 1.022, 1.015 | 1 at least | glitch bench |
| Lowest and highest duty over 20 mismatch samples | 49.31, 49.80 % | 49.08, 50.11 % | 49.44, 49.91 % | 47.5 to 52.5 % | mismatch bench |
| Logic bench failed checks and cases (model) | 0 of 15 | | | 0, and 8 cases at least | logic bench |

The line has 32 codes a unit, so no two codes give the same delay, and the
code register makes a unit-boundary step in two logic cycles while launches
run. The settling run has the coarse line, fine line and pass select as an
event model fitted to the corner's block tables, and every other block as
transistors with the logic through d_cosim. It runs both searches from 4
steps below the model's lock codes and goes on until its codes settle. The
transistor run is the whole core on transistors, started in lock 6 steps
above the settled rise code, and the model runs from the same start. At tt
and ss the transistors correct and hold lock. At ff the transistors' rise
code stepped down with no reversal and the eighth equal decision dropped
lock, although the whole transistor loop through both searches (`make
loop_full`) held lock at ff. The model follows the transistors' correction
within 0.3 ps at tt until it turns back two codes early, since the block
tables' detector offset lies about 1 ps above the loop's own flip point.
These rows stay in `signoff/pending`.

The figure below shows the tt transistor run, its codes and its output phase
error per logic cycle beside the model's.

![Lock transient at tt](doc/figures/lock_transient_tt.png)

The table below gives the CPU time of each bench a corner, one ngspice
thread, against the plan's caps, as the benches print them in the sign-off
run above, where nine bench runs shared 8 cores.

| Bench | tt | ss | ff | Cap |
| --- | --- | --- | --- | --- |
| line | 11.8 min | 13.3 min | 13.5 min | 6 min |
| model | 10.0 min | 10.5 min | 16.3 min | 6 min |
| loop | 27.5 min | 26.7 min | 37.7 min | 25 min |

The whole `.ci/run` of that clean clone, build, tests and sign-off with its
planted fault, took 58.6 minutes on 8 cores and 202.6 CPU-minutes (user and
system time by `/usr/bin/time`), over the 200 CPU-minutes allowed. Its last
twenty minutes shared the machine with the next clean-clone run, and the
planted fault alone reran the model bench at three corners for about 31
CPU-minutes. Its last line was
SIGNOFF FAIL, since the transistor run's loss of lock at ff was not yet in
`signoff/pending`. The next clean-clone run, of commit 3092a5e, which adds
those rows and changes nothing else, ended SIGNOFF OPEN with the fault
caught and exited 0, in 55.7 minutes and 180.7 CPU-minutes, under the 200
allowed.

The glitch, mismatch and logic benches and two more planted faults came
after that run. The clean-clone run of commit a6dbc28, which added them,
ended in SIGNOFF ERROR, because the line bench at ff passed its 30-minute
wall-clock time-out on a machine that was also running the wire-load study.
Every other item that its spec stage failed was already in
`signoff/pending`, and the run was stopped before its faults were judged.
Commit 83b336c gives the line, model and mismatch benches 45 minutes and
the glitch bench 30. In its clean-clone run the sign-off's spec stage ended
OPEN after 2642 s, with every failed item in `signoff/pending`, and its
fault stage had not ended when this was written, so that run's verdict and
CPU time are not recorded here. Adding the development runs' CPU times, the whole
sign-off comes to about 240 CPU-minutes, over the 200 allowed, and this is
listed in `signoff/pending`.

The core holds 1,810 transistors (`python3 -m galdutylock.netlist`). The
block benches' figures are in section 4 of the galdutylock duty-cycle
corrector datasheet in `doc/`. The findings of the plan's reviews, with the
test or run that covers each, are in the galdutylock design review record,
and the design failures met on the way are in galdutylock design failures
and fixes, both in `doc/`. Not built yet are the noise bench, the logic's
OpenROAD flow and the corner crossings, each listed with its reason in
`signoff/pending`. Nothing analog is drawn on ASAP7, so the design has no
layout and no layout fault. The wire-load study stands in for layout, and
its loop bench runs are not made yet.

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
