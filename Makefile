# cuewave: build, tests and sign-off.
#   make setup      the Python packages that the benches, tests and plots import
#   make rtl        compile the logic for d_cosim (build/rtl/cw_ctrl_cosim.vvp)
#   make test       the project's tests
#   make check      the tests, every configuration, the pending list (what .ci/run calls)
#   make capture    the main job: the fast-edge capture at typical, codes and a plot
#   make layout     draw cw_array in Magic (build/layout/), write its LVS netlist, extract it
#   make layout_plot  a picture of the array (doc/plots/cw_array_layout.png, KLayout)
#   make signoff    signoff run on every configuration in signoff/
#   make crossings  the corner crossings outside CI (results recorded in doc/)
#   make shift      the stored sample's shift by term, one cell at four corners (outside CI)
#   make curves     the detector-like pulse for the datasheet (outside CI)
#   make plots      the datasheet's curves from CI's runs, the pulse and the VCTRL sweep
#   make linearity, sine, calibration, model_plots   long records through the model (outside CI)
#   make backtoback two conversions, RUN restarted right after BUSY falls or 3 us later (outside CI)
#   make stopphase  RUN's fall across a WCLK period, and CONV's delay after it (outside CI)
#   make rampkick   the ramp line's kick from firing comparators (outside CI)
#   make feedthrough  a held sample's move when the input steps after the close (outside CI)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out signoff/%.limits.toml signoff/scratch_%.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl test capture signoff clean

all: rtl

build/rtl/cw_ctrl_cosim.vvp: rtl/cw_ctrl.sv rtl/cw_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s cw_ctrl_cosim -o $@ rtl/cw_ctrl.sv rtl/cw_ctrl_cosim.sv

rtl: build/rtl/cw_ctrl_cosim.vvp

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib

test: rtl
	$(PYTHON) -m pytest -q tests

capture: setup rtl layout
	$(SIGNOFF) sim signoff/cuewave.toml capture --corner tt
	$(PYTHON) scripts/plot_capture.py build/signoff/cuewave.sim.capture/spec/capture/tt/capture.json doc/plots/capture_tt.png

# ---- the drawn array: Magic from the PDK's device generators, the wire-free schematic that
# LVS compares, and a picture drawn with KLayout's Python module ----
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
.PHONY: layout layout_plot
layout: build/layout/cw_array.gds build/layout/cw_array_lvs.spice build/layout/cw_array_merged.spice
layout_plot: doc/plots/cw_array_layout.png

build/layout/cw_array.gds: layout/cw_array.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cw_array.tcl

build/layout/cw_array_lvs.spice: layout/lvs_netlist.py cells/cw_array.spice cells/cw_sample.spice cells/cw_comp.spice
	$(PYTHON) layout/lvs_netlist.py $@

# the extracted array that the channel's benches simulate: Magic's netlist (signoff extract)
# with each device's identical fingers as one instance
build/layout/cw_array_merged.spice: build/layout/cw_array.gds build/layout/cw_array_lvs.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/cw_array.toml cw_array
	$(PYTHON) layout/merge_fingers.py build/extracted/cw_array.spice $@

doc/plots/cw_array_layout.png: scripts/plot_layout.py build/layout/cw_array.gds
	$(KLAYOUT_PYTHON) scripts/plot_layout.py build/layout/cw_array.gds $@

signoff: rtl layout
	@for c in $(CONFIGS); do echo "== $$c"; $(SIGNOFF) run $$c || exit 1; done

clean:
	rm -rf build

# The README's test command: the tests, then every configuration, then the pending list.
# The drawn blocks' configurations (a few minutes of DRC, LVS and short benches) run beside
# the channel's on two cores, their reports printed after it. signoff shares its cores out
# among the planted faults, three in cuewave, so the channel's configuration gets half as
# many again as the machine has: the model fault's four corners then run at once.
MAIN_CONFIG := signoff/cuewave.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
MAIN_JOBS ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))
.PHONY: check
check: setup rtl layout
	$(PYTHON) -m pytest -q tests
	@status=0; pids=""; for c in $(SIDE_CONFIGS); do \
	  $(SIGNOFF) run $$c -j 2 > build/$$(basename $$c .toml).signoff.log 2>&1 & pids="$$pids $$!"; done; \
	echo "== signoff run $(MAIN_CONFIG) -j $(MAIN_JOBS)"; $(SIGNOFF) run $(MAIN_CONFIG) -j $(MAIN_JOBS) || status=1; \
	for p in $$pids; do wait $$p || status=1; done; \
	for c in $(SIDE_CONFIGS); do echo "== signoff run $$c -j 2"; cat build/$$(basename $$c .toml).signoff.log; done; \
	echo "== signoff/pending (not yet met or not yet built)"; cat signoff/pending; exit $$status

# ---- outside CI: the review's sweeps and the corner crossings (results recorded in doc/) ----
# benches/outside_ci.toml names the drawn array, so its runs need the layout built.
# Each bench and corner runs into its own folder under build/outside_ci, because signoff sim
# empties its output folder first and two corners of one bench must not share it.
# OUTSIDE_JOBS runs (two by default) go at once.
OUTSIDE := benches/outside_ci.toml
CROSSINGS := benches/crossings.toml
OUTSIDE_DIR := build/outside_ci
RUNPHASE_CORNERS ?= ss_cold ff_hot tt
CROSSING_CORNERS ?= ss_cold ff_hot_lv ff_cold_hv sf_cold sf_hot fs_cold fs_hot ff_passive_high ss_passive_low
CROSSING_BENCHES ?= vcdl bandwidth trip_sweep follower_sweep ramp_top ramp8_top ramp_bottom rampbuf bias
SWEEP_CORNERS ?= ss_cold
BACKTOBACK_CORNERS ?= tt ss_cold ff_hot
STOPPHASE_CORNERS ?= tt ss_cold
RAMPKICK_CORNERS ?= tt ss_cold ff_hot
FEEDTHROUGH_CORNERS ?= tt ss_cold ss_hot ff_hot
OUTSIDE_JOBS ?= 2

# $(call outside_runs,CONFIG,FOLDER,"bench corner" pairs,summary command)
# Every run goes ahead and keeps its log. signoff sim exits non-zero on a missed row as on
# a failed run, and the target then fails once all runs are done.
define outside_runs
	@mkdir -p $(OUTSIDE_DIR)/$(2); \
	for pair in $(3); do echo $$pair; done | xargs -P $(OUTSIDE_JOBS) -n 2 sh -c '\
	  $(SIGNOFF) sim $(1) $$0 --corner $$1 --out $(OUTSIDE_DIR)/$(2)/$$0.$$1 \
	    > $(OUTSIDE_DIR)/$(2)/$$0.$$1.log 2>&1; status=$$?; grep -v "^Not a sign-off" $(OUTSIDE_DIR)/$(2)/$$0.$$1.log; \
	  [ $$status -eq 0 ] || { echo "MISSED OR FAILED: $$0 at $$1 (exit $$status)"; exit 1; }'; \
	status=$$?; $(4) \
	[ $$status -eq 0 ] || { echo "$(2): some runs missed a row or failed, logs in $(OUTSIDE_DIR)/$(2)"; exit 1; }
endef
OUTSIDE_TABLES = echo "== $(1)"; cat $(OUTSIDE_DIR)/$(1)/*/spec/table.md | grep -v '^| Row\|^|---' | sort -u;

.PHONY: crossings sweeps runphase vctrl_sweep backtoback stopphase rampkick feedthrough
crossings:
	$(call outside_runs,$(CROSSINGS),crossings,$(foreach c,$(CROSSING_CORNERS),$(foreach b,$(CROSSING_BENCHES),"$(b) $(c)")),$(call OUTSIDE_TABLES,crossings))
sweeps: layout
	$(call outside_runs,$(OUTSIDE),sweeps,$(foreach c,$(SWEEP_CORNERS),"trip_sweep $(c)" "follower_sweep $(c)"))
runphase: layout
	$(call outside_runs,$(OUTSIDE),runphase,$(foreach c,$(RUNPHASE_CORNERS),"runphase $(c)"))
vctrl_sweep: layout
	$(call outside_runs,$(OUTSIDE),vctrl_sweep,"vctrl_sweep tt" "vctrl_sweep ss_cold" "vctrl_sweep ff_hot")
backtoback: rtl layout
	$(call outside_runs,$(OUTSIDE),backtoback,$(foreach c,$(BACKTOBACK_CORNERS),"backtoback $(c)") "backtoback_rest tt")
stopphase: layout
	$(call outside_runs,$(OUTSIDE),stopphase,$(foreach c,$(STOPPHASE_CORNERS),"stopphase $(c)" "convdelay $(c)"))
rampkick: layout
	$(call outside_runs,$(OUTSIDE),rampkick,$(foreach c,$(RAMPKICK_CORNERS),"rampkick $(c)"))
feedthrough: layout
	$(call outside_runs,$(OUTSIDE),feedthrough,$(foreach c,$(FEEDTHROUGH_CORNERS),"feedthrough $(c)"))

# ---- outside CI: the stored sample's shift against its input, by term, at CI's corners ----
SHIFT := benches/shift.toml
SHIFT_CORNERS ?= tt ss_cold ss_hot ff_hot
.PHONY: shift
shift:
	$(call outside_runs,$(SHIFT),shift,$(foreach c,$(SHIFT_CORNERS),$(foreach b,pedestal trip_ramp hold,"$(b) $(c)")),$(call OUTSIDE_TABLES,shift))

# ---- the datasheet's curves (doc/plots/), each drawn by a script from a run's output: the
# pulse bench (make curves), CI's own runs (after make check or make signoff) and the VCTRL
# sweep (make vctrl_sweep)
CURVES := benches/curves.toml
SPEC_DIR := build/signoff/cuewave/spec
SWEEP_RUN = $(OUTSIDE_DIR)/vctrl_sweep/vctrl_sweep.$(1)/spec/vctrl_sweep/$(1)
.PHONY: curves plots
curves: rtl layout
	$(call outside_runs,$(CURVES),curves,"pulse tt")
	$(PYTHON) scripts/plot_pulse.py $(OUTSIDE_DIR)/curves/pulse.tt/spec/pulse/tt/pulse.json doc/plots/pulse_tt.png
plots:
	$(PYTHON) scripts/plot_capture.py $(SPEC_DIR)/capture/tt/capture.json doc/plots/capture_tt.png
	$(PYTHON) scripts/plot_bandwidth.py doc/plots/bandwidth.png tt=$(SPEC_DIR)/bandwidth/tt ss_hot=$(SPEC_DIR)/bandwidth/ss_hot
	$(PYTHON) scripts/plot_noise.py doc/plots/noise.png $(foreach c,tt ss_hot ff_hot,$(c)=$(SPEC_DIR)/noise/$(c))
	$(PYTHON) scripts/plot_vctrl.py doc/plots/vctrl.png $(foreach c,tt ss_cold ff_hot,$(c)=$(call SWEEP_RUN,$(c)))

# ---- outside CI: long records through the model, from a model bench run's parameters ----
# MODEL_JSON is the model.json that the model bench writes at MODEL_CORNER; the targets run no
# simulation once it exists. Results go to build/model/.
MODEL_CORNER ?= tt
MODEL_RUN := build/signoff/cuewave.sim.model
MODEL_JSON ?= $(MODEL_RUN)/spec/model/$(MODEL_CORNER)/model.json
MODEL_OUT := build/model
.PHONY: linearity sine calibration model_plots
# signoff sim exits non-zero on a missed row too; the parameters are used if the bench wrote them
$(MODEL_RUN)/spec/model/%/model.json:
	$(SIGNOFF) sim signoff/cuewave.toml model --corner $* --out $(MODEL_RUN) || test -f $@
linearity: $(MODEL_JSON)
	$(PYTHON) scripts/model_report.py linearity $(MODEL_JSON) $(MODEL_OUT)
sine: $(MODEL_JSON)
	$(PYTHON) scripts/model_report.py sine $(MODEL_JSON) $(MODEL_OUT)
calibration: $(MODEL_JSON)
	$(PYTHON) scripts/model_report.py calibration $(MODEL_JSON) $(MODEL_OUT)
# MODEL_PLOT_JSON: the model.json of each corner for the noise plot (the first also for the others)
MODEL_PLOT_JSON ?= $(MODEL_JSON)
model_plots: linearity
	$(PYTHON) scripts/plot_model.py doc/plots $(MODEL_OUT)/model_linearity.json $(MODEL_PLOT_JSON)
