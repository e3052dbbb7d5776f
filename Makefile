SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c

PYTHON      ?= python3
VENV        := .venv
VPY         := $(VENV)/bin/python
NUM_CORES   ?= $(shell nproc)
export PYTHONPATH := $(CURDIR)/python
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

# The cells are those of the sign-off configuration's [library].
CELLS       := $(shell $(PYTHON) -c 'import tomllib; print(*tomllib.load(open("signoff/library.toml", "rb"))["library"]["cells"])')
CORNERS     := tt_025C_1v80 ss_100C_1v60
SETS        := central full
ELGEN       := build/elgen/elgen
RULES       := tech/elsite.toml
# Each stage prints its time and keeps it in build/ci-stages.txt for the CI log's summary.
stamp       = @mkdir -p build; echo "stage $(1): $$(( $$(date +%s) - $$t0 )) s" | tee -a build/ci-stages.txt

.PHONY: all deps venv elgen cells extract char block views peer generator-bench access access-cross-check access-baseline own-checks unit check signoff-central signoff-full study mux2b-trial clean
all: cells extract char block

deps:
	bash tools/install_deps.sh

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt | deps
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# The generator, against the z3-solver wheel of the venv (never the machine's Debian z3 headers).
elgen: $(ELGEN)
$(ELGEN): $(VENV)/.done $(wildcard src/*.cpp src/*.hpp) src/CMakeLists.txt | deps
	t0=$$(date +%s)
	z3=$$($(VPY) -c 'import z3, os; print(os.path.dirname(z3.__file__))')
	cmake -S src -B build/elgen -DZ3_PREFIX=$$z3 -Wno-dev > /dev/null
	cmake --build build/elgen -j $(NUM_CORES)
	$(call stamp,elgen build)

# Cells: each solved by elgen into build/{problem,mag,gds,lef,spice,report}; the SITE LEF from the table.
cells: build/lef/elsite.lef $(foreach c,$(CELLS),build/mag/$(c).mag)
build/lef/elsite.lef: $(ELGEN) $(RULES)
	$(ELGEN) --rules $(RULES) --site-lef $@
build/mag/%.mag: $(ELGEN) $(RULES) cells/%/*.cdl cells/%/*.toml
	$(ELGEN) --rules $(RULES) --cell cells/$* --out build

# Extraction of the committed layout (views/mag) by signoff: the netlist that is characterised.
extract: $(foreach c,$(CELLS),build/extracted/$(c).spice)
$(foreach c,$(CELLS),build/extracted/$(c).spice) &: $(foreach c,$(CELLS),views/mag/$(c).mag cells/$(c)/$(c).cdl)
	t0=$$(date +%s)
	signoff extract signoff/elbrix.toml -D set=central $(CELLS)
	$(call stamp,extraction)

# Characterisation (one ngspice run per cell, arc and corner), Liberty per set and corner, Verilog.
char: $(foreach s,$(SETS),$(foreach k,$(CORNERS),build/lib/$(s)/elbrix__$(k).lib)) $(foreach c,$(CELLS),build/verilog/$(c).v)
CHAR_JSON := $(foreach c,$(CELLS),$(foreach k,$(CORNERS),build/char/$(c)/$(k).json))
$(CHAR_JSON) &: $(foreach c,$(CELLS),build/extracted/$(c).spice cells/$(c)/$(c).toml) $(wildcard python/elbrix/char/*.py)
	t0=$$(date +%s)
	$(VPY) -m elbrix.char run --set full --jobs $(NUM_CORES)
	$(call stamp,characterisation)
build/lib/%/elbrix__tt_025C_1v80.lib build/lib/%/elbrix__ss_100C_1v60.lib: $(CHAR_JSON) signoff/library.toml signoff/cells-%.toml views/lef/elsite.lef
	$(VPY) -m elbrix.char liberty --set $*
$(foreach c,$(CELLS),build/verilog/$(c).v) &: build/lib/full/elbrix__tt_025C_1v80.lib
	$(VPY) -m elbrix.char verilog --set full

# The central block: OpenROAD place and route, Magic stream-out of the committed cells.
block: build/block/central/6_final.gds
build/block/central/6_final.gds: structures/central/central.v $(wildcard views/lef/*.lef views/mag/*.mag flow/*.tcl flow/*.sh flow/*.py)
	t0=$$(date +%s)
	NUM_CORES=$(NUM_CORES) PYTHON=$(VPY) flow/block.sh
	$(call stamp,central block)

# Committed views, copied from build/ after a passing run (signoff's rebuilt check compares them).
views: cells char
	cp build/mag/*.mag views/mag/
	cp build/lef/*.lef views/lef/
	mkdir -p views/lib views/verilog
	cp build/lib/full/*.lib views/lib/
	cp build/verilog/*.v views/verilog/

# The CP-SAT peer solves each cell's grid problem and must reach elgen's optimum, level by level.
peer: cells
	t0=$$(date +%s)
	$(VPY) -m elbrix.peer check-all --problems build/problem --reports build/report --out build/peer $(CELLS)
	$(call stamp,peer)

# The generator's benchmark, outside CI (not a timed test): elgen and the peer on each cell with a
# layout of its own, and elMUX2B_1, one core each, into reports/generator.md. BENCH_TIME bounds the
# peer (deterministic time); elgen is bounded by each cell's rlimit.
BENCH_CELLS := $(filter-out elTAPVPWRVGND_1,$(CELLS)) elMUX2B_1
BENCH_TIME  ?= 3600
generator-bench: venv $(ELGEN)
	$(VPY) -m elbrix.peer bench --elgen $(ELGEN) --rules $(RULES) --out build/bench --report reports/generator.md \
	  --max-deterministic-time $(BENCH_TIME) --run "make generator-bench on $$(nproc) cores, $$(date -u +%Y-%m-%d)" \
	  $(foreach c,$(BENCH_CELLS),cells/$(c))

# Pin access of the committed LEFs: each input pin's on-track points, the share with two or more
# against signoff/pending, and the OpenROAD cross-check of every signal pin in R0 and MX.
# The scorer reads the rule table's [access] only as elgen checks and writes it (ACCESS_DEF).
ACCESS_CASES := acc_blocked acc_dirs
ACCESS_TECH  := build/platform/access/lef/sky130_fd_sc_hd.tlef
ACCESS_DEF   := build/access/definition.json
access: venv $(ELGEN) access-cross-check
	$(VPY) -m elbrix.access --definition $(ACCESS_DEF) share $(CELLS)

# No prerequisites: a planted scorer fault runs this target in signoff's copy of the project, with the
# elgen that the copied build holds.
access-cross-check:
	[[ -x $(ELGEN) ]] || { echo "access: $(ELGEN) is not built (make elgen)" >&2; exit 1; }
	$(ELGEN) --rules $(RULES) --access-json $(ACCESS_DEF)
	flow/make_platform.sh build/platform/access > /dev/null
	$(VPY) -m elbrix.access --definition $(ACCESS_DEF) cross-check --tech-lef $(ACCESS_TECH) --out build/access/cells \
	  --jobs $(NUM_CORES) $(CELLS)
	$(VPY) -m elbrix.access --definition $(ACCESS_DEF) cross-check --tech-lef $(ACCESS_TECH) --out build/access/cases \
	  --jobs $(NUM_CORES) --views tests/cases/access $(ACCESS_CASES)

# The kit baseline (reports/access.md), outside CI: the 8 sky130_fd_sc_hd cells on unithd rows and every
# Elbrix cell, scored and cross-checked.
access-baseline: venv $(ELGEN)
	$(ELGEN) --rules $(RULES) --access-json $(ACCESS_DEF)
	flow/make_platform.sh build/platform/access > /dev/null
	$(VPY) -m elbrix.access --definition $(ACCESS_DEF) baseline --tech-lef $(ACCESS_TECH) --out build/access/baseline \
	  --jobs $(NUM_CORES) --report reports/access.md --run "make access-baseline on $$(nproc) cores, $$(date -u +%Y-%m-%d)" $(CELLS)

# Own checks that signoff does not make: the peer, Magic's GDS of each committed .mag equal to
# elgen's on drawn layers, and pin access. The block's router count is
# checked inside flow/block.sh.
own-checks: cells peer
	t0=$$(date +%s)
	$(VPY) -m elbrix.views.drawn_equal $(CELLS)
	$(MAKE) --no-print-directory access
	$(call stamp,own checks)

unit: $(ELGEN)
	t0=$$(date +%s)
	(cd build/elgen && ctest --output-on-failure -j $(NUM_CORES))
	$(VPY) -m pytest -q tests
	$(call stamp,unit tests)

signoff-central: all own-checks
	t0=$$(date +%s)
	signoff run signoff/elbrix.toml -D set=central
	$(call stamp,signoff central)
signoff-full: signoff-central
	t0=$$(date +%s)
	signoff run signoff/elbrix.toml -D set=full
	$(call stamp,signoff full)

check: unit signoff-full

# The select-edge study of elMUX2B_1 on its schematic (reports/mux2b-study.md), outside CI: about
# 3 minutes on 8 cores. It quotes the record of the trial solve, reports/mux2b-trial.md.
study: venv
	$(VPY) -m elbrix.bench.study --jobs $(NUM_CORES) --out build/study --report reports/mux2b-study.md \
	  --run "make study on $$(nproc) cores, $$(date -u +%Y-%m-%d)" --trial reports/mux2b-trial.md

# A trial solve of elMUX2B_1 through elgen at z3's largest rlimit count, outside CI: about 50 minutes
# of one core. Not a gate; its log (build/trial/elgen.txt) is recorded in reports/mux2b-trial.md.
mux2b-trial: $(ELGEN)
	rm -rf build/trial && mkdir -p build/trial/cells
	cp -r cells/elMUX2B_1 build/trial/cells/
	sed -i 's/^rlimit = .*/rlimit = 4294967295/; s/^max_sites = .*/max_sites = 16/' build/trial/cells/elMUX2B_1/elMUX2B_1.toml
	start=$$(date +%s)
	$(ELGEN) --rules $(RULES) --cell build/trial/cells/elMUX2B_1 --out build/trial/out > build/trial/log.txt 2>&1 && rc=0 || rc=$$?
	{ echo "Command: make mux2b-trial (elgen at rlimit 4294967295, max_sites 16), exit $$rc after $$(( $$(date +%s) - start )) s."; echo; sed 's/^/    /' build/trial/log.txt; } > build/trial/elgen.txt

# Routing calls at WIDTH sites (reports/routing-calls.md), outside CI: the KNOWN placement, if given, and
# COUNT placements of the device-level master, each decided by elgen and the peer with cuts and without,
# three calls at once on one thread each. CELL defaults to elMUX2B_1. RLIMIT (z3), DET_TIME (CP-SAT) and
# MASTER_TIME (each master solve) override the bench's limits of 2000000000, 300 and 60.
.PHONY: routing-bench
routing-bench: venv $(ELGEN)
	[[ -n "$(WIDTH)" ]] || { echo "routing-bench: give WIDTH=sites (and COUNT, KNOWN, CELL)" >&2; exit 1; }
	rm -rf build/routing
	$(VPY) -m elbrix.routing bench --cell cells/$(or $(CELL),elMUX2B_1) --width $(WIDTH) --count $(or $(COUNT),20) \
	  $(if $(KNOWN),--known $(KNOWN)) $(if $(RLIMIT),--rlimit $(RLIMIT)) \
	  $(if $(DET_TIME),--max-deterministic-time $(DET_TIME)) $(if $(MASTER_TIME),--master-time $(MASTER_TIME)) \
	  --jobs 3 --out build/routing --report reports/routing-calls.md \
	  --run "make routing-bench on $$(nproc) cores, $$(date -u +%Y-%m-%d)"

clean:
	rm -rf build
