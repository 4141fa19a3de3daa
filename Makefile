# Build of the project's C++ programs. Plain make, g++, C++17, no libraries beyond
# the standard library. Object files go to build/obj, programs to build/bin.
# Each part of the project adds its own section below and hooks it into `all`.

CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra
BIN = build/bin
OBJ = build/obj

.PHONY: all clean test
all:

# The project's tests (the README's test command): every test runner below.
test: test-measure test-model test-lockcount test-noise test-logic test-datasheet test-loop-reads test-slots test-log-order

# --- the run slots of benches/lib/ngspice.sh (NGS_SLOTS, set by .ci/run): six tiny runs under two
# slots never more than two at once, and a malformed NGS_SLOTS fails (a few seconds)
.PHONY: test-slots
test-slots:
	tests/lib/slots-test.sh build/test-slots

# --- the log order of benches/lib/ngspice.sh's runs: a deck's shell child's line after every line
# that ngspice printed before it, none split (a second)
.PHONY: test-log-order
test-log-order:
	tests/lib/log-order-test.sh build/test-log-order

# Object files: build/obj/src/... from src/..., build/obj/tests/... from tests/...
$(OBJ)/src/%.o: src/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -MMD -MP -c -o $@ $<

$(OBJ)/tests/%.o: tests/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Isrc -MMD -MP -c -o $@ $<

# --- measurement program: sspll-measure and its tests -------------------------
MEASURE_OBJ = $(patsubst src/%.cpp,$(OBJ)/src/%.o,$(wildcard src/measure/*.cpp))

.PHONY: test-measure
all: $(BIN)/sspll-measure $(BIN)/test_measure

$(BIN)/sspll-measure: $(OBJ)/src/tools/sspll_measure.o $(MEASURE_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/test_measure: $(OBJ)/tests/measure/test_measure.o $(MEASURE_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

# The runner writes its synthetic inputs to tests/cases/measure and also runs
# the built program to check its exit status.
test-measure: $(BIN)/test_measure $(BIN)/sspll-measure
	$(BIN)/test_measure tests/cases/measure $(BIN)/sspll-measure

# --- end of the measurement section -------------------------------------------

# --- loop model: its core (src/model) and its tests ---------------------------------------
MODEL_OBJ = $(patsubst src/%.cpp,$(OBJ)/src/%.o,$(wildcard src/model/*.cpp))

.PHONY: test-model
all: $(BIN)/test_model

$(BIN)/test_model: $(OBJ)/tests/model/test_model.o $(MODEL_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

# The runner writes its parameter files to tests/cases/model.
test-model: $(BIN)/test_model
	@mkdir -p tests/cases/model
	$(BIN)/test_model tests/cases/model

# --- lockdet's read, fcount, the helper's wake, fcp_en, the pfd's release, the reference ramp
# (src/model/loop.hpp L1-L3, E5, E6, E10, E11, R1): their tests with known answers
.PHONY: test-lockcount
all: $(BIN)/test_lockcount
$(BIN)/test_lockcount: $(OBJ)/tests/model/test_lockcount.o $(MODEL_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^
test-lockcount: $(BIN)/test_lockcount
	$(BIN)/test_lockcount

# --- the jitter estimate's shaping and integration (src/model/noise.*): its tests ------------
# test_noise: known answers (1/f^2 and 1/f^3 integrals, kT/C, a flat source through a first-order
# loop, R1's transfer, garbled noise files); benches/noise/test_isf.sh: the kick reader on
# synthetic phase steps.
.PHONY: test-noise
all: $(BIN)/test_noise
$(BIN)/test_noise: $(OBJ)/tests/model/test_noise.o $(MODEL_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^
test-noise: $(BIN)/test_noise
	$(BIN)/test_noise
	benches/noise/test_isf.sh build/test-isf

# --- sspll-model: the loop model's command line, linked with the Verilated logic ----------
# scripts/build-vl.sh makes build/vl/libctrl.a (Verilator's C++ of rtl/sspll_ctrl.sv, its runtime
# and the wrapper src/model/vl/ctrl_vl.cpp); the subcommands live in src/tools/model/.
VL_LIB = build/vl/libctrl.a
SSPLL_MODEL_OBJ = $(OBJ)/src/tools/sspll_model.o \
  $(patsubst src/%.cpp,$(OBJ)/src/%.o,$(wildcard src/tools/model/*.cpp)) $(MODEL_OBJ)
all: $(BIN)/sspll-model

$(VL_LIB): rtl/sspll_ctrl.sv src/model/vl/ctrl_vl.cpp src/model/vl/ctrl_vl.hpp src/model/closed.hpp scripts/build-vl.sh
	scripts/build-vl.sh $(@D)

$(BIN)/sspll-model: $(SSPLL_MODEL_OBJ) $(VL_LIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $(SSPLL_MODEL_OBJ) $(VL_LIB) -pthread

# --- control logic: Verilator lint, the Icarus reset test, the directed bench and the bench
# with the loops closed around the loop model (logic_bench: tests/logic/closed_bench.cpp, linked
# like sspll-model with the model's core and the Verilated logic; it prints failures and
# cal_fail_cases, a failed check is a listed miss: it exits non-zero only when a case could not run)
.PHONY: test-logic
all: $(BIN)/logic_bench

$(BIN)/logic_bench: $(OBJ)/tests/logic/closed_bench.o $(MODEL_OBJ) $(VL_LIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $(OBJ)/tests/logic/closed_bench.o $(MODEL_OBJ) $(VL_LIB) -pthread

# LOGIC_PARAMS: the parameter files of test-logic-files (with more than one, every case runs
# on each, each check named by its file)
LOGIC_PARAMS = tests/cases/model/params-typ.txt tests/cases/model/params-slow.txt tests/cases/model/params-fast.txt
# The datasheet's stress measurement (benches/datasheet/stress.py): its known-answer self-test.
.PHONY: test-datasheet
test-datasheet:
	benches/datasheet/test_stress.sh build/test-datasheet

# make test runs the logic's bench without a parameter file; its run on the three corners' files
# (about 7 CPU-minutes) is the sign-off's bench logic (benches/logic.sh), which CI runs in
# `signoff run`: running it here as well bought no evidence, so it has a target of its own for
# work by hand, test-logic-files.
test-logic: $(BIN)/logic_bench
	verilator --lint-only -Wall rtl/sspll_ctrl.sv
	tests/logic/reset-test.sh build/logic/reset-test
	tests/logic/ctrl-tb.sh build/logic/ctrl-tb
	$(BIN)/logic_bench

.PHONY: test-logic-files
test-logic-files: $(BIN)/logic_bench
	$(BIN)/logic_bench $(LOGIC_PARAMS)

# --- the drawn sspd: its GDS from layout/sspd.py (gdstk and the kit's PCells) ------------------
# build/pyenv: a Python environment on $(PYTHON_EXE) (the machine's Python with the klayout
# module) with gdstk from the package registry (.ci/run installs it the same way). The GDS is
# built, never committed; signoff/sspd.toml and signoff/sspll.toml read build/layout/sspd.gds.
# PYTHON_EXE comes from the environment (python3 on the PATH if unset: it must have klayout).
PYTHON_EXE ?= python3
PYENV = build/pyenv/bin/python
.PHONY: layout plots
all: layout
layout: build/layout/sspd.gds
$(PYENV):
	$(PYTHON_EXE) -m venv --system-site-packages build/pyenv
	build/pyenv/bin/pip install --quiet gdstk
build/layout/sspd.gds: layout/sspd.py $(PYENV)
	@mkdir -p $(@D)
	$(PYENV) layout/sspd.py $@

# --- the datasheet's plots (doc/*.png, generated, committed; each script's header says what it
# draws from which files) --------------------------------------------------------------------------
# matplotlib comes from the package registry into build/pyenv (as gdstk does); nothing of it is
# committed. The layout's picture (doc/sspd-layout.png) is drawn by layout/plot.py from the GDS
# that layout/sspd.py draws, on build/pyenv's Python (the klayout module of $(PYTHON_EXE) with
# matplotlib). Every other plot reads the run folders of one sign-off run and names the run in its
# caption from the folder itself (its path: scripts/plots/plotlib.py, run_of; the model bench's
# params.txt adds its time) and the commit of the checkout the run was made in: `git rev-parse
# --short HEAD` in the project folder that holds the run folder (run_commit; the folder's path is
# the same in every run), so make plots is run in the run's own checkout while its HEAD is still the
# run's commit; a commit that cannot be read stops the target. No run is named by hand.
#   PLOT_RUN_COMMIT the run's commit, for a run folder copied out of its checkout (empty by default:
#                   read from the checkout); passed to the scripts in their environment
#   PLOT_RUN        the configuration's sign-off output: by default build/signoff/sspll, which
#                   `signoff run signoff/sspll.toml` (the CI run) fills; its spec/BENCH/CORNER
#                   folders are read through the three below
#   PLOT_OSC_RUNS   the oscillator bench at typ, slow and fast (run.log, post.log): tuning curves
#   PLOT_MODEL_RUN  the model bench at typ: its params.txt for the cold start (sspll-model cold) and
#                   with its noise.txt for the phase noise (sspll-model jitter --spectra)
#   PLOT_LOOP_RUN   the loop bench at typ (model-step.txt, edges.txt, ...): the phase step
# One bench run by `signoff sim signoff/sspll.toml BENCH --corner C` lies in
# build/signoff/sspll.sim.BENCH/spec/BENCH/C: name that folder, e.g.
#   make plot-step PLOT_LOOP_RUN=build/signoff/sspll.sim.loop/spec/loop/typ
# A missing run folder or file stops the target with its name.
PLOT_RUN ?= build/signoff/sspll
PLOT_OSC_RUNS ?= $(PLOT_RUN)/spec/osc/typ $(PLOT_RUN)/spec/osc/slow $(PLOT_RUN)/spec/osc/fast
PLOT_MODEL_RUN ?= $(PLOT_RUN)/spec/model/typ
PLOT_LOOP_RUN ?= $(PLOT_RUN)/spec/loop/typ
PLOT_RUN_COMMIT ?=
PLOT_PY = build/pyenv/.matplotlib
PLOTS = scripts/plots
PLOT_PYENV = PLOT_RUN_COMMIT="$(PLOT_RUN_COMMIT)" $(PYENV)
$(PLOT_PY): $(PYENV)
	build/pyenv/bin/pip install --quiet matplotlib
	@touch $@
.PHONY: plot-layout plot-tuning plot-cold plot-step plot-noise
plots: plot-layout plot-tuning plot-cold plot-step plot-noise
plot-layout: build/layout/sspd.gds $(PLOT_PY)
	$(PYENV) layout/plot.py build/layout/sspd.gds doc/sspd-layout.png 900
plot-tuning: $(PLOT_PY)
	$(PLOT_PYENV) $(PLOTS)/tuning-curves.py doc/tuning-curves.png $(PLOT_OSC_RUNS)
plot-cold: $(PLOT_PY) $(BIN)/sspll-model
	@test -f "$(PLOT_MODEL_RUN)/params.txt" || { echo "error: no $(PLOT_MODEL_RUN)/params.txt: set PLOT_MODEL_RUN to a model bench run at typ" >&2; exit 1; }
	@mkdir -p build/plots
	$(BIN)/sspll-model cold "$(PLOT_MODEL_RUN)/params.txt" --fref 500e6 --trace build/plots/cold-typ.txt > build/plots/cold-typ.out
	$(PLOT_PYENV) $(PLOTS)/lock-cold-start.py doc/lock-cold-start.png build/plots/cold-typ.txt "$(PLOT_MODEL_RUN)/params.txt"
plot-step: $(PLOT_PY)
	$(PLOT_PYENV) $(PLOTS)/lock-phase-step.py doc/lock-phase-step.png "$(PLOT_LOOP_RUN)"
plot-noise: $(PLOT_PY) $(BIN)/sspll-model
	@test -f "$(PLOT_MODEL_RUN)/params.txt" -a -f "$(PLOT_MODEL_RUN)/noise.txt" || { echo "error: no params.txt and noise.txt in $(PLOT_MODEL_RUN): set PLOT_MODEL_RUN to a model bench run at typ" >&2; exit 1; }
	@mkdir -p build/plots
	$(BIN)/sspll-model jitter "$(PLOT_MODEL_RUN)/params.txt" "$(PLOT_MODEL_RUN)/noise.txt" --spectra build/plots/spectra-typ.txt > build/plots/jitter-typ.out
	$(PLOT_PYENV) $(PLOTS)/phase-noise.py doc/phase-noise.png "$(PLOT_MODEL_RUN)" build/plots/spectra-typ.txt build/plots/jitter-typ.out

# --- longer runs, by hand (their results are recorded where they are used) ---
.PHONY: tables loop-typ loop-fine decisions flow lockdet-mm
# The control logic through the stock OpenROAD flow, as the bench flow runs it (build/flow).
flow: ; flow/run.sh
# Device tables of the kit (doc/tables/*.txt, generated; see scripts/tables.sh).
tables:
	scripts/tables.sh
# The closed-loop bench at typ outside signoff (build/sim/loop-typ), at its own step of 1.25 ps.
loop-typ: all
	scripts/loop-by-hand typ
# The same deck at 200 steps a 16 GHz cycle (0.3125 ps, about four times the bench's cost), to
# check the bench's lock_ppm and spur_dbc at 50 steps a cycle (build/sim/loop-fine; the result
# is recorded in notes/loop-fine-check.md).
loop-fine: all
	LOOP_STEP_PS=0.3125 scripts/loop-by-hand typ build/sim/loop-fine

# The helper detector's decision margins (benches/model-decisions.sh: the retimed decisions with fb
# 1 % and 5 % off the reference) at each corner, about 25 minutes of one core a corner, one corner
# after another (build/sim/decisions-CORNER; the results are recorded in
# notes/pfd-blind-share-decisions.md). No sign-off bench runs it.
decisions: all
	for c in typ slow fast; do benches/pfd/decisions-by-hand $$c build/sim/decisions-$$c || exit 1; done

# The lock detector's window against each part's own pump null over a fixed-seed mismatch run at
# each corner (scripts/lockdet-mm: the bench benches/lockdet/mm.sh through `signoff sim
# benches/lockdet/mm.toml`, nominal devices and 10 samples a corner, about 4 to 5 CPU-hours; the
# results are recorded in doc/tables/lockdet-mm.txt, which it writes). No sign-off bench runs it.
lockdet-mm: all
	scripts/lockdet-mm

clean:
	rm -rf $(BIN) $(OBJ)
	rm -f tests/cases/measure/gen_*
	rm -f tests/cases/model/*.params

-include $(shell find $(OBJ) -name '*.d' 2>/dev/null)

# --- the loop bench's reader of the lock detector's reads (benches/loop-reads.awk) ----------
# A known-answer test on synthetic files that it writes to tests/cases/loop/.
.PHONY: test-loop-reads
test-loop-reads:
	bash tests/loop/test_reads.sh
