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

The table below gives the closed loop's figures at the typical corner, from
the loop bench (`make lock`, `signoff sim signoff/dcc.toml loop --corner tt`)
on the transistor schematic. The whole sign-off run of `.ci/run` in a clean
clone of commit 44ed7f1 gave the same figures at tt, with lock_tt and power
met and the verdict SIGNOFF OPEN. The loop starts from preset codes below lock,
runs the duty search and the phase search, and the figures are taken over the
last 32 input cycles of a 44 ns run.

| Figure | Value | Limit | Source |
| --- | --- | --- | --- |
| Locked, flag high through the window | 1 | 1 | loop bench, tt, schematic |
| Output duty | 50.13 % | 48.5 to 51.5 % | loop bench, tt, schematic |
| Static phase offset, magnitude | 3.09 ps | 5 ps at most | loop bench, tt, schematic |
| Peak-to-peak period jitter, deterministic | 2.01 ps | 6 ps at most | loop bench, tt, schematic |
| Analog power in lock | 471 µW | 1000 µW at most | loop bench, tt, schematic |
| Lock flag rises | 27.98 ns | | loop bench, tt, schematic |
| Transistors in the core | 1,772 | under 2,200 | `python3 -m galdutylock.netlist` |
| CPU time of the loop bench | 37.6 min (over plan) | 25 min planned | loop bench, tt, one thread |

The presets are fall 65 and rise 65, and the loop locked at fall 72 and
rise 71, so the searches started 7 and 6 fine steps from lock. The figure
below shows the run. CLK_OUT follows CLK_IN in bypass, 37 ps late and at the
input's 20 % duty, until lock at 28 ns switches the port to the corrected
clock.

![Lock transient at tt](doc/figures/lock_transient_tt.png)

The loop does not yet lock at ss or ff from the presets chosen at tt (at ff
the fall code has to climb from 65 to 156, and at ss the duty search does not
finish within the run), and the loop bench's CPU time is over its plan. The
line, glitch, mismatch, model, noise and logic benches and the logic's flow
are not built yet. Each item is listed with its reason in `signoff/pending`. The block benches' figures
(detector offset, TDC decode, divider across an input gap, launch path and
delay line) are in section 4, Results, of the galdutylock duty-cycle corrector
datasheet in `doc/`. The findings of the plan's reviews, with the test or run
that covers each, are in the galdutylock design review record, and the design
failures met on the way are in galdutylock design failures and fixes, both in
`doc/`.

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

`make check` runs the whole sign-off, `make bbpd`, `make tdc` and `make div4`
run the block benches at one corner (`CORNER=ss`), `make plots` redraws the
lock transient from the last `make lock`, and `.ci/run` is the continuous
integration script. The sign-off runs only the benches that a row reads, so
the block benches run through their make targets.
