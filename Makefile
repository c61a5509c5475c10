# cuewave: build, tests and sign-off.
#   make rtl        compile the logic for d_cosim (build/rtl/cw_ctrl_cosim.vvp)
#   make test       the project's tests (what .ci/run calls)
#   make capture    the main job: the fast-edge capture at typical, codes and a plot
#   make signoff    signoff run on every configuration in signoff/
#   make crossings  the corner crossings outside CI (results recorded in doc/)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out signoff/%.limits.toml signoff/scratch_%.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test capture signoff clean

all: rtl

build/rtl/cw_ctrl_cosim.vvp: rtl/cw_ctrl.sv rtl/cw_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s cw_ctrl_cosim -o $@ rtl/cw_ctrl.sv rtl/cw_ctrl_cosim.sv

rtl: build/rtl/cw_ctrl_cosim.vvp

test: rtl
	$(PYTHON) -m pytest -q tests

capture: rtl
	$(SIGNOFF) sim signoff/cuewave.toml capture --corner tt
	$(PYTHON) scripts/plot_capture.py build/signoff/cuewave.sim.capture/spec/capture/tt/capture.json doc/plots/capture_tt.png

signoff: rtl
	@for c in $(CONFIGS); do echo "== $$c"; $(SIGNOFF) run $$c || exit 1; done

clean:
	rm -rf build

# The README's test command: the tests, then every configuration, then the pending list.
.PHONY: check
check: rtl
	$(PYTHON) -m pytest -q tests
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || status=1; done; \
	echo "== signoff/pending (not yet met or not yet built)"; cat signoff/pending; exit $$status

# ---- outside CI: the review's sweeps (results recorded in doc/datasheet.rst) ----
OUTSIDE := benches/outside_ci.toml
.PHONY: sweeps runphase vctrl_sweep
sweeps:
	$(SIGNOFF) sim $(OUTSIDE) trip_sweep --corner ss_cold
	$(SIGNOFF) sim $(OUTSIDE) follower_sweep --corner ss_cold
runphase:
	$(SIGNOFF) sim $(OUTSIDE) runphase --corner tt
vctrl_sweep:
	$(SIGNOFF) sim $(OUTSIDE) vctrl_sweep --corner ss_cold
	$(SIGNOFF) sim $(OUTSIDE) vctrl_sweep --corner ff_hot
