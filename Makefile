# Stiloop: build, benches and tests. `make test` is what CI runs (after .ci/run's installs).
# Every Python step runs in a virtual environment under build/ (`make setup` makes it with the
# first python3 on PATH and installs requirements.txt into it), so that pip never installs into
# a system Python that refuses it (PEP 668, "externally-managed-environment").
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
# The venv's bin first on PATH for every recipe: the bench commands of signoff/*.toml
# (`python3 benches/loop.py ...`, `python3 tb/run.py`, `python3 flow/run.py`) are run by signoff
# from this environment, so under `make signoff`, `make test`, `make sim` etc. their python3 is
# the venv's, with the packages of requirements.txt (klayout.db, cocotb) importable.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER ?= tt_1p20V_27C
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup test pytest gds extracted cost offset-model offset-extraction wireloads int1-drc layout-png signoff pending demo sim clean \
	blocks records restart-check crossings mc comp-mc ctrl ctrl-lint flow cal plots agreement \
	cal-sweep

all: test

# Python packages that the benches, tests and plots import, in build/venv (made only if absent;
# the venv module is Debian's package python3-venv, which .ci/run installs when it is missing)
$(VENV)/bin/python:
	python3 -m venv $(VENV)

setup: $(VENV)/bin/python
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# the Python packages, the measurement code's tests, INT1's layout, then the whole sign-off on
# every configuration
test: setup pytest gds extracted signoff offset-model

pytest:
	$(PYTHON) -m pytest -q tests

# INT1's drawn leaf cells (ota1, int1sc, trim) and its top cell (int1), INT2's (ota2, int2net,
# top cell int2) and the comparator (comp): build/gds/*.gds from layout/int1.py, layout/int2.py
# and layout/comp.py (klayout.db and the kit's PCells); signoff/int1.toml, signoff/int2.toml and
# signoff/comp.toml sign them off, and signoff/stiloop.toml simulates the leaf cells' extracted
# netlists
gds:
	$(PYTHON) layout/int1.py build/gds
	$(PYTHON) layout/int2.py build/gds
	$(PYTHON) layout/comp.py build/gds

# The drawn cells' netlists for the benches: signoff extract (on layout/extract.toml, which lists
# them without the extracted key) writes each one as Magic extracts it (build/extracted: every
# finger a device of its own), and layout/merge_fingers.py writes it again with each
# transistor's fingers as one device (build/merged), every other line as extracted; the
# configurations simulate build/merged (their cells' extracted key), which matches the schematic
# and keeps all of Magic's capacitance at about half the transistors (OTA1: 90 extracted, 43
# merged; docs/design-notes/benches.md, section 11)
DRAWN := ota1 int1sc trim int1 ota2 int2net int2 comp
extracted: gds
	signoff extract layout/extract.toml $(DRAWN)
	@set -e; for c in $(DRAWN); do \
		$(PYTHON) layout/merge_fingers.py build/extracted/$$c.spice build/merged/$$c.spice; done

# INT1's and INT2's wire loads for the benches: each top cell's extraction less its leaf cells'
# (build/extracted), written into cells/int1.spice and cells/int2.spice (committed) by
# layout/wireloads.py from the wire-load-free schematics cells/int1_drawn.spice and
# cells/int2_drawn.spice; run it again after any change to layout/int1.py, layout/int2.py or to
# the cells' layouts
wireloads: extracted
	$(PYTHON) layout/wireloads.py --top int1
	$(PYTHON) layout/wireloads.py --top int2

# the project's own DRC run on INT1's top cell, outside CI (signoff/int1.toml now lists int1 and
# runs the same deck on it): the kit's KLayout deck on build/gds/int1.gds; fails unless its
# report lists no violation
int1-drc: gds
	mkdir -p build/drc
	cd build/drc && klayout -b -r $$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc \
		-rd input=$(CURDIR)/build/gds/int1.gds -rd report=$(CURDIR)/build/drc/int1.lyrdb \
		-rd topcell=int1 -rd thr=1 -rd run_mode=deep > int1.log 2>&1
	@n=$$(grep -c '<item>' build/drc/int1.lyrdb); echo "int1 DRC: $$n violations (build/drc/int1.lyrdb)"; \
		test "$$n" = 0

# the layouts' pictures in docs/plots (committed; outside CI)
layout-png: gds
	$(PYTHON) layout/render.py build/gds/int1.gds docs/plots/int1_layout.png
	$(PYTHON) layout/render.py build/gds/int2.gds docs/plots/int2_layout.png 1400 640

# the calibration controller (rtl/stiloop_cal.sv) through the kit's stock OpenROAD flow
# (ORFS, ihp-sg13g2; work in build/flow), timed at the slow and fast Liberty with a 5% derate;
# prints the flow rows' figures (the flow bench of signoff/stiloop.toml runs the same script)
# and renders the routed block into docs/plots (committed)
flow:
	$(PYTHON) flow/run.py --png docs/plots/stiloop_cal_layout.png

# signoff run, whole, on each configuration; the open list is printed first and after
signoff: pending gds extracted
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# the whole circuit's cost per simulated cycle before a drawn block's extraction enters CI
# (benches/cost.toml, outside CI): 40 cycles of the offset's stimulus at tt_1p20V_27C, once with
# every drawn leaf cell extracted and once with INT2's and the comparator's cells from their
# schematics, side by side (one core each)
COST_SCH := -D ota2_gds= -D ota2_net= -D int2net_gds= -D int2net_net= -D comp_gds= -D comp_net=
cost: extracted
	rm -rf build/cost
	signoff sim benches/cost.toml cost --corner tt_1p20V_27C --out build/cost/drawn & a=$$!; \
	signoff sim benches/cost.toml cost --corner tt_1p20V_27C $(COST_SCH) --out build/cost/int1 & b=$$!; \
	wait $$a; ra=$$?; wait $$b; rb=$$?; test $$ra = 0 && test $$rb = 0
	@for d in drawn int1; do printf '%s: ' $$d; \
		grep -h '^cpu_s_per_cycle' build/cost/$$d/spec/cost/tt_1p20V_27C/command.log; done

# design review N2: the model's own offset (the calibration bench's block runs, each corner and
# sample) against the offset bench's reading of the same part, from the sign-off run of
# signoff/stiloop.toml that made both (benches share no results); INT1 is expanded first in every
# deck, so that a sample is the same INT1 in both
offset-model:
	$(PYTHON) benches/offset_model.py build/signoff/stiloop/spec

# design review P5 (outside CI): the offset bench's 8 samples at tt_1p20V_27C as CI runs it (every
# drawn leaf cell extracted) and with INT2's and the comparator's cells from their schematics
# (benches/cost.toml's offset, -D blanking their layout keys), compared sample by sample (within
# 0.05 nA); INT1 is expanded first, so a sample is the same INT1 in both
offset-extraction: extracted
	rm -rf build/offset_extraction
	signoff sim benches/cost.toml offset --corner tt_1p20V_27C --samples 8 -j 4 $(COST_SCH) \
		--out build/offset_extraction/int1
	signoff sim benches/cost.toml offset --corner tt_1p20V_27C --samples 8 -j 4 \
		--out build/offset_extraction/drawn
	$(PYTHON) benches/extraction_offset.py build/offset_extraction/int1/spec/values.csv \
		build/offset_extraction/drawn/spec/values.csv

pending:
	@echo "== signoff/pending (rows not met yet, and parts not built yet)"; cat signoff/pending

# the main job: the modulator at typical on a 0 -> 60 nA step, its reading and a plot. The step
# bench runs for about 20-30 minutes on one core; while it runs, the block runs' and the chain's
# progress lines (the cycle reached) are shown from its log as they are written
STEP_LOG = build/signoff/stiloop.sim.step/spec/step/$(CORNER)/command.log
demo: setup gds extracted
	@rm -f $(STEP_LOG); echo "== step at $(CORNER): progress from $(STEP_LOG)"; \
	signoff sim signoff/stiloop.toml step --corner $(CORNER) & pid=$$!; \
	tail --pid=$$pid -F -n +1 $(STEP_LOG) 2>/dev/null | grep --line-buffered -E '^(chain|blockchar):'; \
	wait $$pid
	$(PYTHON) benches/plot_step.py build/signoff/stiloop.sim.step/spec/step/$(CORNER) build/step_$(CORNER).png

# one bench at one corner while designing: make sim BENCH=pm1 CORNER=ss_1p08V_85C
sim: gds extracted
	signoff sim signoff/stiloop.toml $(BENCH) --corner $(CORNER)

# the power-up calibration on the model with the controller's RTL at one corner, its 8 mismatch
# samples (signoff's cal bench; build/cal_CORNER)
cal: gds extracted
	signoff sim signoff/stiloop.toml cal --corner $(CORNER) --out build/cal_$(CORNER)

# design review N6 (outside CI): the power-up search on the model with the dark current swept from
# -14 to +15 nA in 0.05 nA steps, at the four corners (block runs at each, no mismatch; two at
# a time; configuration benches/calsweep.toml); prints each corner's worst residual and where,
# beside the search before N6 on the same parameters
CAL_CORNERS := tt_1p20V_27C,ss_1p08V_85C,ss_1p08V_m40C,ff_1p32V_m40C
cal-sweep: gds
	rm -rf build/cal_sweep
	signoff sim benches/calsweep.toml cal_sweep --corner $(CAL_CORNERS) -j 2 --out build/cal_sweep; \
	s=$$?; for d in build/cal_sweep/spec/cal_sweep/*; do echo "== $$(basename $$d)"; \
		grep -E '^(sweep|plain|table_best)_' $$d/command.log; done; exit $$s

# the datasheet's spectrum (the sndr bench at SNDR_CORNER, the row's worst corner in the last CI
# run) and calibration trace (the cal bench, sample 1 at CORNER) in docs/plots (committed), from
# the run folders of a sign-off run: by default this tree's own `make test`; for a clean clone
# beside the project, RUN=../ci-clone/build/signoff/stiloop/spec
RUN ?= build/signoff/stiloop/spec
SNDR_CORNER ?= ff_1p32V_m40C
plots:
	$(PYTHON) benches/plot_sndr.py $(RUN)/sndr/$(SNDR_CORNER) docs/plots/spectrum_$(SNDR_CORNER).png
	$(PYTHON) benches/plot_cal.py $(RUN)/cal/$(CORNER)_sample_1 docs/plots/cal_trace_$(CORNER).png

clean:
	rm -rf build/signoff build/step_*.png build/gds build/extracted build/merged build/ctrl

# the calibration controller (rtl/stiloop_cal.sv) in Icarus: the self-checking cocotb bench
# around the loop model (model/loop.py) and the reset test; prints failures, checks and
# unknown_outputs (signoff's ctrl bench runs the same script)
ctrl:
	$(PYTHON) tb/run.py build/ctrl

# the controller through Yosys (generic synthesis; fails on any latch) and Verilator's lint
ctrl-lint:
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/yosys.log -p 'read_verilog -sv rtl/stiloop_cal.sv; synth -top stiloop_cal; check -assert; select -assert-none t:$$*latch* t:$$_DLATCH*; stat'
	@grep -E '^ +[0-9]+ +cells' build/ctrl/yosys.log | tail -1
	verilator --lint-only -Wall rtl/stiloop_cal.sv

# each block's own characterisation deck at the four corners (outside CI)
# (drawn cells extracted), four at a time, into build/blocks
blocks: extracted
	rm -rf build/blocks
	signoff sim benches/blocks.toml comp_char clkgen_char tgate_char int2_step int1_packet \
		--corner tt_1p20V_27C,ss_1p08V_85C,ss_1p08V_m40C,ff_1p32V_m40C -j 4 --out build/blocks

# recorded runs (outside CI): design review R3, 17 nA of dark current must read about 17 nA and
# fail the offset row
records: extracted
	signoff sim benches/blocks.toml offset17 --corner ss_1p08V_m40C --samples 2

# the longer mismatch run (outside CI): the offset bench with 32 samples at its worst corner of the
# CI run (ff_1p32V_m40C), two at a time; mean, sigma, worst and any sample outside the row
MC_CORNER ?= ff_1p32V_m40C
mc: extracted
	rm -rf build/mc
	signoff sim signoff/stiloop.toml offset --corner $(MC_CORNER) --samples 32 -j 2 --out build/mc; \
	s=$$?; $(PYTHON) benches/mc_summary.py build/mc/spec/values.csv offset_before_trim -15 15 \
	&& exit $$s

# design review M2 (outside CI): the model's comparator block run (benches/char_comp.sp, both
# thresholds on one instance) at one corner, nominal and with 8 mismatch samples (3 at a time);
# prints each run's thresholds after a 1 and after a 0, offset (their mean), hysteresis (half
# their difference) and pre_wrong, as the deck prints them
COMP_CORNER ?= tt_1p20V_27C
comp-mc: extracted
	rm -rf build/comp_mc
	signoff sim benches/blocks.toml char_comp --corner $(COMP_CORNER) --out build/comp_mc/nominal
	signoff sim benches/blocks.toml char_comp --corner $(COMP_CORNER) --samples 8 -j 3 --out build/comp_mc/mc
	@for d in build/comp_mc/nominal/spec/char_comp/$(COMP_CORNER) \
		build/comp_mc/mc/spec/char_comp/$(COMP_CORNER)_sample_*; do \
		printf '%s' "$$(basename $$d)"; \
		for n in thr_after1_mv thr_after0_mv offset_mv hyst_mv pre_wrong; do \
			printf ' %s=%s' $$n "$$(sed -n "s/^$$n = //p" $$d/run.log)"; done; echo; done

# design review M1 (outside CI): the chain's main solver setting against its tight one at
# typical and at fast-cold, on the circuit that CI simulates (benches/agreement.toml; 16 cycles
# drawn with a fixed seed at each corner); prints each corner's counts and the bits that differ
agreement: gds extracted
	rm -rf build/agreement
	signoff sim benches/agreement.toml agreement --corner tt_1p20V_27C,ff_1p32V_m40C -j 2 \
		--out build/agreement; s=$$?; \
	for d in build/agreement/spec/agreement/*; do echo "== $$(basename $$d)"; \
		grep -E '^(agree|main_decision|main_cycles)' $$d/command.log; done; exit $$s

# design review L1: a chained transient against itself broken every 3.3 us (outside CI)
restart-check:
	signoff sim benches/blocks.toml restart --corner tt_1p20V_27C

# the specification's crossing runs, once, outside CI: each block's shortest bench at slow and
# cold (high supply), fast and hot (low supply), and passives against transistors (INT2's cells
# extracted)
CROSSINGS := ss_1p32V_m40C,ff_1p08V_85C,ss_1p08V_85C_bcs,ff_1p32V_m40C_wcs
crossings: extracted
	signoff sim benches/crossings.toml tgate_char comp_char clkgen_char pm1 noise int1_packet pm2 int2_step int2_settle --corner $(CROSSINGS) -j 2
