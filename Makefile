# ============================================================================
# Makefile                    builds, benches and tests of galdutylock
# ============================================================================

CONFIG  := signoff/dcc.toml
CORNER  ?= tt
RTL     := $(wildcard rtl/*.sv)
LOGIC   := build/logic/dcc_logic.vvp
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
# signoff runs the command benches' python3 from the PATH
WITH_VENV := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

.PHONY: all venv logic netlists lock line mismatch model glitch loop_full bbpd tdc div4 launch line_quick tdc_rerun \
        loop_behavioural logic_bench flow loop_half_step wire_loads crossings driver-resistance plots \
        loop_range loop_range_tt loop_range_ss loop_range_ff \
        noise noise_plot view test check clean

all: logic netlists

# Python packages, installed into the build tree
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# logic for d_cosim
logic: $(LOGIC)

$(LOGIC): benches/dcc_logic_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# generated netlists
netlists: venv
	$(PYTHON) tools/make_netlists.py

# closed loop at one corner, the single run from tracking before lock
lock: logic venv
	$(WITH_VENV) signoff sim $(CONFIG) loop --corner $(CORNER)

# loop bench at the low end of the range, 1.6 GHz and 80 % input duty, each
# corner in its own run folder; LOOP_RANGE_JOBS runs corners side by side,
# and each run takes up to 3 cores while it measures its tables
LOOP_RANGE_CORNERS ?= tt ss ff
LOOP_RANGE_JOBS    ?= 1
loop_range: logic venv
	$(MAKE) -j $(LOOP_RANGE_JOBS) $(addprefix loop_range_,$(LOOP_RANGE_CORNERS))

loop_range_tt loop_range_ss loop_range_ff: logic venv
	$(WITH_VENV) signoff sim $(CONFIG) loop --corner $(@:loop_range_%=%) \
	    --at frequency_ghz=1.6 --at din=0.8 --out build/signoff/$@

# full transistor loop through both searches, read by no row
loop_full: logic venv
	$(WITH_VENV) signoff sim $(CONFIG) loop_full --corner $(CORNER)

# line, mismatch and phase-domain model benches at one corner
line mismatch model: logic venv
	$(WITH_VENV) signoff sim $(CONFIG) $@ --corner $(CORNER)

# output phases at switch-over, loss of input and standby, both input duties
glitch: logic venv
	$(WITH_VENV) signoff sim $(CONFIG) glitch --corner $(CORNER) --at din=0.2,0.8

# block benches at one corner
bbpd tdc div4 launch line_quick tdc_rerun: logic venv
	$(WITH_VENV) signoff sim $(CONFIG) $@ --corner $(CORNER)

# line, glitch, mismatch, model and loop benches with doubled wire loads
JOBS ?= 4
wire_loads: logic venv
	$(WITH_VENV) $(PYTHON) tools/wire_load_study.py run -j $(JOBS) $(BENCHES)

# block benches at ss, ff and their crossings, outside CI
# CROSSINGS_BENCHES=line runs the line bench for the pass select instead,
# about 45 CPU-minutes
CROSSINGS_JOBS ?= 2
crossings: venv
	$(WITH_VENV) $(PYTHON) tools/crossings.py run -j $(CROSSINGS_JOBS) $(CROSSINGS_BENCHES)

# logic against the model, no corners
logic_bench: venv
	$(WITH_VENV) signoff sim $(CONFIG) logic

# logic through the stock ORFS flow, slow and fast library corners
flow: venv
	$(WITH_VENV) signoff sim $(CONFIG) flow

# closed loop at half the corner's time step, outside CI
loop_half_step: logic venv
	$(WITH_VENV) signoff sim $(CONFIG) loop --corner $(CORNER) --at step_divider=2 \
	    --out build/signoff/loop_half_step_$(CORNER)

# closed loop on behavioural blocks
loop_behavioural: logic venv
	$(WITH_VENV) signoff sim $(CONFIG) $@ --corner $(CORNER)

driver-resistance:
	signoff sim $(CONFIG) driver_resistance --corner $(CORNER)

# random jitter estimate at one corner, each corner in its own run folder
NOISE_RUN = build/signoff/noise_$(CORNER)
noise: venv
	$(WITH_VENV) signoff sim $(CONFIG) noise --corner $(CORNER) --out $(NOISE_RUN)

# jitter by source from noise runs, by default make noise at tt, ss and ff
NOISE_RUNS ?= build/signoff/noise_tt build/signoff/noise_ss build/signoff/noise_ff
noise_plot: venv
	$(PYTHON) tools/plot_noise.py $(if $(NOISE_LABEL),--label "$(NOISE_LABEL)") \
	    doc/figures/jitter_by_source.png $(NOISE_RUNS)

# tuning curve and lock transients from a sign-off run, by default the last make check
plots: RUN ?= build/signoff/dcc
plots: LABEL ?= sign-off run of $(or $(shell git -C $(RUN) describe --always --dirty 2>/dev/null),$(RUN))
plots: venv
	PYTHONPATH=. $(PYTHON) tools/plot_tuning.py $(RUN) doc/figures/tuning_curve.png "$(LABEL)"
	PYTHONPATH=. $(PYTHON) tools/plot_loop.py --signoff $(RUN) doc/figures "$(LABEL)"

# behavioural view's table include, from the tt block tables
VIEW_TABLES := tests/cases/model_tables_tt.json
view: venv
	$(PYTHON) tools/view_tables.py $(VIEW_TABLES) view/dcc_view_tables_tt.svh

# project tests
test: logic venv
	$(WITH_VENV) $(PYTHON) -m pytest -q tests

# whole sign-off
check: logic venv
	$(WITH_VENV) signoff run $(CONFIG)

clean:
	rm -rf build
