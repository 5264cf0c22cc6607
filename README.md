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
at each corner and the project's own rows on the loop, from the whole
sign-off run of `.ci/run` in a clean clone of commit c446309 with an empty
HOME. It ended SIGNOFF PASS with 35 of 35 spec items passed, 3 of 3
planted faults caught and 664 tests passed, in 31.6 minutes and 185.3
CPU-minutes on 8 cores. The clean-clone run of b366e2f gave the same
figures in 27.5 minutes and 159.2 CPU-minutes (galdutylock design failures
and fixes, 4.11).

| Figure | tt | ss | ff | Limit | Bench |
| --- | --- | --- | --- | --- | --- |
| One pass at code 0, CLK_IN to q_rep | 97.2 ps | 128.6 ps | 77.3 ps | 140.6 ps at most | line |
| One pass at code 735 | 460.2 ps | 623.5 ps | 358.6 ps | 343.8 ps at least | line |
| Two passes at the greatest codes | 923.2 ps | 1252.3 ps | 718.8 ps | 687.5 ps at least | line |
| Largest step between adjacent codes of units 0 and 1 | 0.93 ps | 1.17 ps | 0.79 ps | 2.5 ps at most | line |
| Smallest step between adjacent codes of units 0 and 1 | 0.27 ps | 0.43 ps | 0.11 ps | 0 at least | line |
| Write during a pass, excursion | 0.44 step | 0.46 step | 0.62 step | 1 step at most | line |
| Cases that fail to lock, 1.6 to 3.2 GHz, 20 to 80 % | 0 of 45 | 0 of 45 | 0 of 45 | 0 | model bench, model |
| Lock from reset, worst case | 260 cycles | 260 cycles | 260 cycles | 600 at most | model bench, model |
| Relock from standby | 52 cycles | 52 cycles | 52 cycles | 80 at most | model bench, model |
| Cases that fail to lock, 10 to 90 % at 1.6 GHz | 0 of 9 | 0 of 9 | 0 of 9 | 0, stretch | model bench, model |
| Transistor loop reaches and holds lock | 1 | 1 | 1 | 1 | loop |
| Output duty | 49.83 % | 50.28 % | 49.97 % | 48.5 to 51.5 % | loop |
| Static phase offset, magnitude | 0.00 ps | 0.68 ps | 0.57 ps | 5 ps at most | loop |
| Period jitter, deterministic, peak to peak | 1.48 ps | 1.80 ps | 0.34 ps | 6 ps at most | loop |
| Analog power in lock | 534.0 µW | | | 1000 µW at most, tt | loop |
| Model against transistors on the tracker's correction | 12.2 % | 14.8 % | 4.1 % | 20 % at most | loop, model and transistors |
| Model's detector offset from the transistor run's flip point | 0.38 ps | 0.47 ps | 0.22 ps | 0.5 ps at most, project | loop, model and transistors |
| Model's lock from the transistor run's, rise code | 0.9 | 0.1 | 0.9 | 1 code at most, project | loop, model and transistors |
| Random jitter added at 3.2 GHz, rms, an estimate | 0.46 ps | 0.71 ps | 0.26 ps | 1.2 ps at most, stretch | noise |
| Shortest output phase at switch-over, 20 % and 80 % duty, over the least allowed | 1.022, 1.029 | 1.035, 1.044 | 1.015, 1.025 | 1 at least | glitch |
| Same at loss of input | 1.225, 1.224 | 1.215, 1.216 | 1.236, 1.236 | 1 at least | glitch |
| Same at standby entry | 1.025, 1.028 | 1.036, 1.044 | 1.016, 1.024 | 1 at least | glitch |
| Lowest and highest duty over 20 mismatch samples | 49.31, 49.78 % | 49.78, 50.44 % | 49.54, 49.89 % | 47.5 to 52.5 % | mismatch |
| Logic bench failed checks and cases (model) | 0 of 24 | | | 0, and 8 cases at least | logic |
| Routed logic at 1.25 ns, worst setup and hold slack, slow and fast corners, 5 % derate | 0.043, 0.025 ns | | | 0 at least | flow |
| Violations left by the detailed router | 0 | | | 0 | flow |
| TDC reading after a loss of lock less the cold start's | 0 half units | | | 2 half units at most, project | tdc_rerun |

The galdutylock duty-cycle corrector datasheet in `doc/` gives the ports,
registers, modes, timing and every figure with its run.

## 3. Set-up

Two commands do all the set-up and the main job.

```
make lock    # builds the logic and runs the closed loop at the typical corner
make test    # the project's own tests, which CI runs beside the sign-off
```

Both install the Python packages of `requirements.txt` into `build/venv`
on first use.

## 4. Tools

The project's sign-off is `signoff`, installed on the machine image, which
the project does not write or wrap. `make check` runs it whole. Its last
line is the verdict, and only SIGNOFF PASS is signed off. The machine image
also provides ngspice 45 with the XSPICE d_cosim model, Icarus Verilog 13,
the ASAP7 kit under `$PDK_ROOT`, and the stock OpenROAD flow scripts under
`$FLOW_HOME` with Yosys, OpenROAD and KLayout. Python 3 runs the benches'
drivers, the model and the tests, with numpy, matplotlib, pytest and cocotb
from PyPI.

## 5. Open items

No row of the specification is open. The release check, `signoff run
signoff/dcc.toml --release`, ended SIGNOFF PASS on the clean clone of
ac5b6fd after its `.ci/run`, with 34 of 34 spec items passed and 3 of 3
planted faults caught, and was not run on later commits. `signoff/pending`
lists the project's own open items, which are the benches' CPU time over
the plan's caps, findings of the loop away from 3.2 GHz and at the port's
switch-over, margins with doubled wire loads and design findings beyond
the rows, each with its best figure and the record of its attempts in
galdutylock design failures and fixes.
