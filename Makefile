# ============================================================================
# Makefile                    builds, benches and tests of galdutylock
# ============================================================================

CONFIG  := signoff/dcc.toml
CORNER  ?= tt
RTL     := $(wildcard rtl/*.sv)
LOGIC   := build/logic/dcc_logic.vvp
PYTHON  ?= python3

.PHONY: all logic netlists lock bbpd tdc div4 launch line_quick loop_behavioural \
        driver-resistance plots test check clean

all: logic netlists

# logic for d_cosim
logic: $(LOGIC)

$(LOGIC): benches/dcc_logic_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# generated netlists
netlists:
	$(PYTHON) tools/make_netlists.py

# closed loop at one corner
lock: logic
	signoff sim $(CONFIG) loop --corner $(CORNER)

# block benches at one corner
bbpd tdc div4 launch line_quick:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# closed loop on behavioural blocks
loop_behavioural: logic
	signoff sim $(CONFIG) $@ --corner $(CORNER)

driver-resistance:
	signoff sim $(CONFIG) driver_resistance --corner $(CORNER)

# lock transient plot from the last make lock
plots:
	PYTHONPATH=. $(PYTHON) tools/plot_loop.py build/signoff/dcc.sim.loop/spec/loop/tt/loop_waves.txt 0.7 \
	    doc/figures/lock_transient_tt.png "loop bench at tt (make lock), schematic"

# project tests
test: logic
	$(PYTHON) -m pytest -q tests

# whole sign-off
check: logic
	signoff run $(CONFIG)

clean:
	rm -rf build
