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

RESULTS_TABLE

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
run the block benches at one corner (`CORNER=ss`), and `.ci/run` is the
continuous integration script. Figures not yet met, and parts of the
specification not yet built, are listed with their reasons in
`signoff/pending`.
