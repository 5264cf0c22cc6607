galdutylock closed loop at 3.2 GHz and 20 % input duty
* ============================================================================
* loop.sp                     closed loop on transistors with the logic
* ============================================================================
* Every block is transistors; the logic runs in Icarus through d_cosim.
* Both codes start from presets away from lock, then the duty search, the
* phase search and tracking run. Figures come from benches/loop_figures.py
* over the last 32 input cycles.

.include $ROOT/spice/dcc_core.sp
.include $ROOT/benches/loop_harness.sp

* supplies, core apart from the bench
Vcore vcore 0 {vdd}
Vbench vbench 0 {vdd}

* CLK_IN, 3.2 GHz, 20 % duty at 50 %, 10 ps edges
Vsource source 0 pulse(0 {vdd} 100p 10p 10p 52.5p 312.5p)
Xdriver 0 vbench source clk_in BUFx4_ASAP7_75t_R

* reset, high from time 0
Vreset rst 0 pwl(0 {vdd} 0.35n {vdd} 0.36n 0)

* core and logic
Xloop clk_in rst clk_out lock out_of_range vcore 0 loop_harness
Cload clk_out 0 {20f*kc}

* Both presets sit below the lock codes at tt, so that the searches approach
* from short passes, where the detector reads errors up to half a period.
* The run log records the codes at each search and at lock.
.model logic_model d_cosim simulation="ivlng" delay=1e-12
+ sim_args=["$ROOT/build/logic/dcc_logic.vvp" "+preset_enable=1"
+ "+preset_fall=65" "+preset_rise=65" "+start_step=8"]

.option method=trap klu abstol=1e-10 vntol=1e-5
* The latches give no operating point, so the run starts from zero with
* reset and hold setting every state.
.control
set num_threads=1
tran 1p 44n 0 1p uic
let power = -v(vcore)*i(vcore)
wrdata loop_waves.txt v(clk_in) v(clk_out) v(lock) power
.endc
.end
