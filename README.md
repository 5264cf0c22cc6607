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
sign-off run of `.ci/run` in a clean clone of commit 87d4b0b with an empty
HOME.

| Figure | tt | ss | ff | Limit | Run |
| --- | --- | --- | --- | --- | --- |
| One pass at code 0, CLK_IN to q_rep | 96.3 ps | 127.1 ps | 76.5 ps | 140.6 ps at most | line bench |
| One pass at code 735 | 458.8 ps | 622.1 ps | 361.3 ps | 343.8 ps at least | line bench |
| Two passes at the greatest codes | 921.0 ps | 1250.2 ps | 725.0 ps | 687.5 ps at least | line bench |
| Largest fine step | 0.98 ps | 1.17 ps | 0.88 ps | 2.5 ps at most | line bench |
| Smallest fine step | -0.071 ps | -0.164 ps | -0.169 ps | 0 at least, unmet | line bench |
| Write during a pass, excursion | 0.03 step | 0.04 step | 0.18 step | 1 step at most | line bench |
| Cases that fail to lock, 1.6 to 3.2 GHz, 20 to 80 % | 0 of 45 | 0 of 45 | 0 of 45 | 0 | model bench, model |
| Lock from reset, worst case | 140 cycles | 140 cycles | 144 cycles | 600 at most | model bench, model |
| Relock from standby | 52 cycles | 52 cycles | 52 cycles | 80 at most | model bench, model |
| Cases that fail to lock, 10 to 90 % at 1.6 GHz | 0 of 9 | 0 of 9 | 0 of 9 | 0, stretch | model bench, model |
| Settling run locks through both searches | 1 | 1 | 1 | 1 | loop bench, settling run |
| Settling run's lock time and codes (fall, rise) | 27.98 ns, 121, 120 | 33.00 ns, 39, 37 | 29.22 ns, 207, 207 | | loop bench, settling run |
| Transistor run holds lock | 1 | 0, unmet | 0, unmet | 1 | loop bench, transistor run |
| Output duty | 50.26 % | none | none | 48.5 to 51.5 % | loop bench, transistor run |
| Static phase offset, magnitude | 0.68 ps | none | none | 5 ps at most | loop bench, transistor run |
| Period jitter, deterministic, peak to peak | 1.33 ps | none | none | 6 ps at most | loop bench, transistor run |
| Analog power in lock | 508.6 µW | | | 1000 µW at most, tt | loop bench, transistor run |
| Model against transistors on the tracker's correction | 63.9 %, unmet | none | none | 20 % at most | loop bench, model and transistor run |

The settling run has the coarse line, fine line and pass select as an event
model fitted to the corner's block tables, and every other block as
transistors with the logic through d_cosim. It starts 4 fine steps or more
below the model's lock codes and runs the duty and the phase search to lock.
The transistor run is the whole core on transistors, started in lock at the
settling run's codes with the rise code 6 steps low, and the model runs from
the same start. At tt the transistors held the rise code at 114 and 115 from
the first cycle, 6 codes below the settling run's lock, so the correction
that the model shows does not happen on transistors. At ss and ff the
transistors' rise code climbed with no reversal (seven codes at ff in a
development run), and the eighth equal decision dropped lock. The full transistor loop's own
lock therefore lies several codes from the settling run's and the model's,
which agree with each other, and these rows stay in `signoff/pending`.

The figure below shows the tt transistor run, its codes and its output phase
error per logic cycle beside the model's.

![Lock transient at tt](doc/figures/lock_transient_tt.png)

The table below gives the CPU time of each bench a corner, one ngspice
thread, against the plan's caps. The model and loop figures are the phases
that the benches print in the sign-off run above. The line and tdc figures
are from `/usr/bin/time` on development runs of the same benches.

| Bench | tt | ss | ff | Cap |
| --- | --- | --- | --- | --- |
| line | 10.3 min | 9.3 min | 10.7 min | 6 min |
| model | 6.4 min | 7.0 min | 9.1 min | 6 min |
| loop | 32.9 min | 32.2 min | 34.1 min | 25 min |
| tdc (not in the sign-off) | not timed | 14.2 min | 19.1 min | none |

The whole `.ci/run` of that clean clone, build, tests and sign-off with its
planted fault, took 45.8 minutes on 8 cores and 191 CPU-minutes (user and
system time by `/usr/bin/time`), under the 200 CPU-minutes allowed. Its last
line was SIGNOFF OPEN, with every failing row listed in `signoff/pending` and
the fault caught. On a 2-core machine the same work would need at least
about 96 minutes.

The core holds 1,804 transistors (`python3 -m galdutylock.netlist`). The
block benches' figures are in section 4 of the galdutylock duty-cycle
corrector datasheet in `doc/`. The findings of the plan's reviews, with the
test or run that covers each, are in the galdutylock design review record,
and the design failures met on the way are in galdutylock design failures
and fixes, both in `doc/`. Not built yet are the glitch, mismatch, noise and
logic benches, the logic's flow, the second circuit fault, the logic and
layout faults, the wire-load study and the corner crossings, each listed with
its reason in `signoff/pending`.

## 3. Tools

The project's sign-off is `signoff` (installed on the machine image), which
the project does not write or wrap. Its last line is the verdict, and only
SIGNOFF PASS is signed off. The machine image also provides ngspice 45 with
the XSPICE d_cosim model, Icarus Verilog 13 and the ASAP7 kit under
`$PDK_ROOT`. Python 3 runs the measurement scripts and tests, with numpy,
matplotlib and pytest from PyPI.

## 4. Use

Two commands do all the set-up and the main job.

```
make lock    # builds the logic and runs the closed loop at the typical corner
make test    # the project's own tests (what CI runs before the sign-off)
```

Both install numpy, matplotlib and pytest from `requirements.txt` into
`build/venv` on first use. `make check` runs the whole sign-off. `make line`
and `make model` run those benches at one corner (`CORNER=ss`), and `make
bbpd`, `make tdc`, `make div4`, `make launch` and `make line_quick` the block
benches. `make loop_full` runs the whole transistor loop through both
searches at one corner (read by no row, and not yet run on these circuits). `make plots`
redraws the lock transient from the last `make lock` at tt, and `.ci/run` is
the continuous integration script. The sign-off runs only the benches that a
row reads, so the block benches run through their make targets.
