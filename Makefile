# SPDX-License-Identifier: Apache-2.0
# Idryx: the make targets that build, simulate and sign off the receive lane.
#   make venv      the Python environment (.venv) with the packages in requirements.txt
#   make channels  regenerate the four channel fits into build/channels (the committed ones live in channels/)
#   make rtl       the logic: Verilator --lint-only -Wall on the top, and Yosys's elaboration of it (read_slang,
#                  hierarchy, proc: every construct synthesisable; the mapping is the OpenROAD flow's)
#   make logic     the logic's self-checking bench closed around the model (signoff sim ... logic)
#   make model     block simulations, the model and the RTL's training at the typical corner
#   make training  the model bench at tt into build/model_tt (its long channel's training trace from reset,
#                  training_long.csv), then docs/training.png from it (docs/make_training.py)
#   make lane      the main job: the whole transistor lane at the typical corner into build/lane (emptied first),
#                  showing the bench's progress as it goes (blocks, training, searches, pieces, check, replay, each
#                  with its count done) and its figures (errors, eyes, ...) at the end, from its run folder's
#                  command.log (build/lane/spec/lane/tt/command.log, which signoff writes as the bench runs), then
#                  signoff's own output (also in build/lane.log); exits with signoff's exit code
#   make lane-long the lane at tt, ss and ff with 12 pieces (1152 bits counted a corner), into build/lane-long
#   make short     the model and the transistor lane on the short channel in the CTLE's short setting at the
#                  typical corner (IDRYX_LANE_CHANNEL=short, into build/short), then its record docs/short_channel.md
#   make mid-channels  the transistor lane at the typical corner on the two channels between the short and the long
#                  one (mid6 and mid8: 6 and 8 dB at 4 GHz), each in the CTLE's long and its short setting: four runs
#                  (IDRYX_LANE_CHANNEL=<channel> IDRYX_LANE_SETTING=<setting> signoff sim signoff/idryx.toml lane
#                  --corner tt --out build/mid/<channel>_<setting>), two at a time, each run's output with its exit
#                  code and wall seconds in build/mid/<channel>_<setting>.log; then docs/mid_channels.md
#                  (docs/make_mid_channels.py: each run's bit errors, eyes and level-mismatch ratios; it fails, and
#                  writes no page, when a run folder is missing or garbled or the runs come from two trees).
#                  Empties build/mid first; about 40 CPU minutes a run; not in CI
#   make seeds     the lane bench measuring only (IDRYX_LANE_MEASURE=offsets: the 28 comparators untrimmed and at the
#                  logic's trims, the CTLE's offset, the model's SER and margin at the measured thresholds) at tt for
#                  each seed of model/lanespec.py's SEEDS_STUDIED (the sign-off run's and eight more), three at a
#                  time, into build/seeds/<seed>; then the whole transistor lane at tt with 12 pieces (1152 bits) at
#                  the seed of the smallest model margin (long channel) into build/seeds/worst; then docs/seeds.md
#                  (docs/make_seeds.py, which fails unless every folder comes from one tree). Empties build/seeds
#                  first; each run's output in build/seeds/<seed>.log and build/seeds/worst.log
#   make reset-span  the reset span's record (records/reset_span.py run): at tt, ss and ff, at the sign-off run's
#                  mismatch seed 7001 and at the seeds page's worst, 7008, one point after another (each through
#                  signoff sim records/reset_span.toml reset_span, at most four ngspice runs at a time) into
#                  build/reset_span/<corner>_<seed>: the lane bench's block simulations, span search and training
#                  on the measured comparators, and where the RTL settles off the reset span (code 3) that span
#                  measured too and the RTL trained again; then docs/reset_span.md, the two trainings' settings
#                  compared, a row a corner and seed. Its output in build/reset_span.log; prints the CPU seconds
#   make startup   the front end from power-up (records/startup.py): at tt, ss and ff side by side (signoff sim
#                  records/startup.toml startup --corner tt,ss,ff --out build/startup: one ngspice run a corner,
#                  benches/startup.sp with the corner's header and cells), two copies of the ctle bench's long half
#                  from vdd = 0, one with the CTLE's precharge (pchg high for the deck's t_pchg) and one without,
#                  2 ms each; then docs/startup.md and docs/startup.png (the page fails, and writes nothing, when a
#                  corner's point is missing or garbled or the points come from two trees). Empties build/startup
#                  first; its output in build/startup.log; about 10 CPU minutes a corner; not in CI
#   make wires     every bench at every corner with all wire loads doubled (cwire = 0.3 fF) into build/wires
#                  (the power bench at tt, its rows' corner, into build/wires-power), then docs/wire_loads.md's
#                  tables against the sign-off run's folder build/signoff/idryx (run make signoff first)
#   make flow      the logic through the kit's stock OpenROAD flow (benches/flow.py runs flow/run.sh) into
#                  build/flow, printing the flow rows' figures, then docs/layout.png from its routed GDS
#   make constraints  the constraints bench alone (signoff sim ... constraints): the stock flow's synthesis,
#                  then OpenSTA with flow/constraint.sdc, printing the derate and the clocks' periods
#   make study     the study (model): SER against comparator offsets, the comparators' error at their
#                  references, slice skew, gain and offset mismatch, the flash's resolution, zero-forcing taps
#                  on three bits and the bathtub, at tt and ss from the RTL's settings: docs/study.md (only
#                  from a tree without uncommitted changes)
#   make search-record  the threshold searches' record (records/search_record.py) at tt, ss and ff in turn: the 28
#                  comparators of each corner's lane point at the logic's trims in the first searches' deck and in
#                  each arrangement that the lane bench now uses (four slices side by side: at most SEARCH_JOBS,
#                  at most 4, ngspice runs at a time), into build/search_record/<corner> (each corner's output in
#                  build/search_record/<corner>.log), then docs/search_record.md. The lane points: SEARCH_POINTS,
#                  a folder with % for the corner, by default the sign-off run's build/signoff/idryx/spec/lane/%
#                  (the bench's measurement-only mode writes every file read: IDRYX_LANE_MEASURE=offsets signoff
#                  sim signoff/idryx.toml lane --corner C --out build/search_record_points/C, then
#                  SEARCH_POINTS=build/search_record_points/%/spec/lane/%). Fails before any ngspice run when a
#                  point is missing; writes the page when every corner's record is made, and fails when an
#                  arrangement differs from the first deck by more than records/search_record.py's TOLERANCE_V
#                  (the page says where) or a record fails
#   make regmap    docs/logic.md's register table from the register map's one source, model/regmap.py
#                  (docs/make_regmap.py; tests/test_regmap.py checks the page, the RTL and the Python users)
#   make unit      the project's own tests (pytest), in parallel: one pytest-xdist worker a core (UNIT_JOBS,
#                  default: the machine's cores), each with one numpy thread
#   make ci-time   docs/ci_time.md from the sign-off run's folder build/signoff/idryx and .ci/run's phase
#                  times build/ci_time.txt (run .ci/run, or make signoff, first)
#   make docs      every page made from a sign-off run's folder RUN (default build/signoff/idryx; make docs
#                  RUN=FOLDER): the datasheet's generated tables, docs/offsets.md, model/README.md's table at tt,
#                  README.md's results table (docs/make_tables.py), the tt eye docs/eye_tt.png
#                  (docs/make_eye.py), and docs/ci_time.md
#                  when build/ci_time.txt is there (else it says that it left that page out). Each page names
#                  the run's commit and whether its tree was clean, read from the run's provenance.json files
#                  (benchlib/provenance.py). All are made in build/docs first and copied over the pages only
#                  when every one succeeded: a missing point, provenance.json or report section fails, and
#                  then no page changes.
#   make signoff   signoff run signoff/idryx.toml, whole, into build/signoff/idryx and build/signoff.log; passes on
#                  SIGNOFF PASS or OPEN; with SIGNOFF_RELEASE=1 the release bars (--release: nothing may be open)
#                  and only SIGNOFF PASS passes. Only a last line of SIGNOFF PASS is signed off
#   make release   channels and rtl, then make signoff SIGNOFF_RELEASE=1
#   make test      all of the above that CI runs: venv, channels, rtl, unit, signoff with the release bars
#                  (SIGNOFF_RELEASE=1: the specification stands with no open row), then prints signoff/pending
SHELL := /bin/bash
PY := .venv/bin/python
export MPLBACKEND := Agg

.PHONY: venv channels rtl logic model training lane lane-long short mid-channels seeds reset-span startup search-record
.PHONY: wires flow
.PHONY: constraints study unit ci-time docs
.PHONY: signoff release test pending regmap

venv: .venv/.stamp
.venv/.stamp: requirements.txt
	python3 -m venv .venv
	$(PY) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

channels: venv
	$(PY) channels/make_channels.py --out build/channels

RTL_TOP := idryx_rx
RTL_FILES := $(shell grep -v '^//' rtl/files.f)

rtl: build/rtl/lint.ok build/rtl/elab.ok
build/rtl/lint.ok: rtl/files.f $(RTL_FILES)
	mkdir -p build/rtl
	verilator --lint-only -Wall -Irtl --top-module $(RTL_TOP) $(RTL_FILES)
	touch $@
build/rtl/elab.ok: rtl/files.f $(RTL_FILES)
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/elab.log -p "read_slang $(RTL_FILES); hierarchy -check -top $(RTL_TOP); proc; check -assert"
	touch $@

logic: venv
	signoff sim signoff/idryx.toml logic

model: venv
	signoff sim signoff/idryx.toml model --corner tt

training: venv
	signoff sim signoff/idryx.toml model --corner tt --out build/model_tt
	$(PY) docs/make_training.py build/model_tt/spec/model/tt

# One worker a core; worksteal hands the queue's tail to idle workers (the cocotb tests take up to a minute).
# Each worker's numpy and BLAS run one thread, so that the workers do not oversubscribe the cores.
UNIT_JOBS ?= $(shell nproc)
unit: venv channels
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PY) -m pytest -q -n $(UNIT_JOBS) --dist worksteal tests

# signoff runs in the background (trap - INT QUIT: a Ctrl-C still reaches it and its runs, which a background
# job's shell would otherwise ignore); the bench's command.log is followed from its first line, once it exists,
# until signoff ends (tail --pid); the folder is removed first, so no old log is shown.
LANE_LOG := build/lane/spec/lane/tt/command.log
lane: venv
	rm -rf build/lane build/lane.log
	mkdir -p build
	(trap - INT QUIT; exec signoff sim signoff/idryx.toml lane --corner tt --out build/lane > build/lane.log 2>&1) & \
	pid=$$!; \
	while [ ! -f $(LANE_LOG) ] && kill -0 $$pid 2>/dev/null; do sleep 1; done; \
	if [ -f $(LANE_LOG) ]; then tail --pid=$$pid -n +1 -F $(LANE_LOG) 2>/dev/null; fi; \
	wait $$pid; rc=$$?; cat build/lane.log; exit $$rc

lane-long: venv
	mkdir -p build
	IDRYX_LANE_PIECES=12 signoff sim signoff/idryx.toml lane --corner tt,ss,ff --out build/lane-long 2>&1 | tee build/lane-long.log

PYTHON_KLAYOUT := $(or $(PYTHON_EXE),python3)
FLOW_GDS := build/flow/orfs/results/asap7/idryx_rx/base/6_final.gds
flow: venv
	mkdir -p build
	$(PY) benches/flow.py --out build/flow 2>&1 | tee build/flow.log; test $${PIPESTATUS[0]} -eq 0
	$(PYTHON_KLAYOUT) flow/layout_png.py $(FLOW_GDS) docs/layout.png

constraints: venv
	signoff sim signoff/idryx.toml constraints

# The commit and whether the tree had uncommitted changes are the lane bench's record (its provenance.json,
# written at its start); the page is written whatever the signoff command's exit code (which it states), and
# fails on a bench that printed no figures or recorded no provenance.
short: venv
	mkdir -p build
	start=$$(date +%s); \
	IDRYX_LANE_CHANNEL=short signoff sim signoff/idryx.toml lane --corner tt --out build/short 2>&1 | tee build/short.log; \
	rc=$${PIPESTATUS[0]}; \
	$(PY) docs/make_short.py build/short --sim-exit $$rc --wall-s $$(( $$(date +%s) - start ))

# The four runs of `make mid-channels` (docs/make_mid_channels.py's RUNS, in its order: <channel>_<setting>), at most
# MID_JOBS at a time, each a folder of its own; each signoff command's exit code and wall seconds are appended to
# its log, and the page's generator judges every run folder.
MID_RUNS := mid6_long mid6_short mid8_long mid8_short
MID_JOBS := 2
mid-channels: venv
	rm -rf build/mid
	mkdir -p build/mid
	printf '%s\n' $(MID_RUNS) | xargs -P $(MID_JOBS) -I{} sh -c 'start=$$(date +%s); run={}; \
	  IDRYX_LANE_CHANNEL=$${run%_*} IDRYX_LANE_SETTING=$${run#*_} signoff sim signoff/idryx.toml lane --corner tt \
	  --out build/mid/{} > build/mid/{}.log 2>&1; rc=$$?; \
	  echo "signoff sim exit $$rc, wall $$(( $$(date +%s) - start )) s" >> build/mid/{}.log'
	$(PY) docs/make_mid_channels.py build/mid

# The mismatch seeds of `make seeds`, fixed: model/lanespec.py's SEEDS_STUDIED (the sign-off run's MISMATCH_SEED
# and the eight after it), read when the recipe runs (after .venv); a failure to read them stops make, never an
# empty list. Each signoff command's exit code is appended to its log; the page's generator judges every run folder.
SEEDS = $(or $(shell $(PY) -c 'from model import lanespec; print(*lanespec.SEEDS_STUDIED)'),\
  $(error make seeds: no seeds read from model/lanespec.py's SEEDS_STUDIED))
SEED_JOBS := 3
seeds: venv
	rm -rf build/seeds
	mkdir -p build/seeds
	printf '%s\n' $(SEEDS) | xargs -P $(SEED_JOBS) -I{} sh -c 'IDRYX_MISMATCH_SEED={} IDRYX_LANE_MEASURE=offsets \
	  signoff sim signoff/idryx.toml lane --corner tt --out build/seeds/{} > build/seeds/{}.log 2>&1; \
	  echo "signoff sim exit $$?" >> build/seeds/{}.log'
	worst=$$($(PY) docs/make_seeds.py worst $(addprefix build/seeds/,$(SEEDS))) || exit 1; \
	echo "the worst seed by the model's margin on the long channel: $$worst"; \
	IDRYX_MISMATCH_SEED=$$worst IDRYX_LANE_PIECES=12 signoff sim signoff/idryx.toml lane --corner tt \
	  --out build/seeds/worst > build/seeds/worst.log 2>&1; echo "signoff sim exit $$?" >> build/seeds/worst.log
	$(PY) docs/make_seeds.py page --worst build/seeds/worst $(addprefix build/seeds/,$(SEEDS))

# The points run one after another (records/reset_span.py's POINTS), each emptied first; a point that fails stops
# the record and no page is written.
reset-span: venv
	mkdir -p build
	$(PY) records/reset_span.py run 2>&1 | tee build/reset_span.log; test $${PIPESTATUS[0]} -eq 0

# The three corners run side by side (one ngspice run each); the page's generator judges every point folder.
startup: venv
	rm -rf build/startup
	mkdir -p build
	signoff sim records/startup.toml startup --corner tt,ss,ff --out build/startup 2>&1 | tee build/startup.log; \
	  test $${PIPESTATUS[0]} -eq 0
	$(PY) records/startup.py page build/startup

WIRE_BENCHES := rl ctle th clk ladder comparator model lane
wires: venv
	mkdir -p build
	signoff sim signoff/idryx.toml $(WIRE_BENCHES) --corner tt,ss,ff --at cwire=3e-16 --out build/wires 2>&1 | tee build/wires.log
	signoff sim signoff/idryx.toml power --corner tt --at cwire=3e-16 --out build/wires-power 2>&1 | tee build/wires-power.log
	$(PY) docs/make_wires.py build/signoff/idryx build/wires build/wires-power

# The page is the record of a commit: the tree must have no uncommitted changes (records/study.py checks
# again before and after its points, and refuses to write docs/ otherwise).
STUDY_JOBS ?= 2
study: venv
	@test -z "$$(git status --porcelain)" || { echo "make study: the tree has uncommitted changes; commit them first:"; git status --short; exit 1; }
	rm -rf build/study/tt build/study/ss
	signoff sim signoff/idryx.toml model --corner tt --out build/study/tt
	signoff sim signoff/idryx.toml model --corner ss --out build/study/ss
	$(PY) records/study.py --run tt=build/study/tt/spec/model/tt --run ss=build/study/ss/spec/model/ss --jobs $(STUDY_JOBS)

regmap: venv
	$(PY) docs/make_regmap.py

# Each corner's record runs whatever an earlier corner's gave (its exit code kept); the page then reads every
# corner's record (a corner with none fails it, and no page is written) and fails when an arrangement lies over
# the tolerance, after writing the page.
SEARCH_POINTS ?= build/signoff/idryx/spec/lane/%
SEARCH_CORNERS := tt ss ff
SEARCH_JOBS ?= 4
SEARCH_OUT := build/search_record
search_point = $(subst %,$(1),$(SEARCH_POINTS))
search-record: venv
	@missing=0; $(foreach c,$(SEARCH_CORNERS),[ -d "$(call search_point,$(c))" ] || \
	  { echo "make search-record: no lane point at $(c): $(call search_point,$(c)) (SEARCH_POINTS=$(SEARCH_POINTS))"; missing=1; };) \
	  [ $$missing -eq 0 ]
	rm -rf $(SEARCH_OUT)
	mkdir -p $(SEARCH_OUT)
	rc=0; \
	$(foreach c,$(SEARCH_CORNERS),$(PY) records/search_record.py measure $(call search_point,$(c)) $(SEARCH_OUT)/$(c) \
	  --corner $(c) --jobs $(SEARCH_JOBS) 2>&1 | tee $(SEARCH_OUT)/$(c).log; [ $${PIPESTATUS[0]} -eq 0 ] || rc=1;) \
	$(PY) records/search_record.py page $(addprefix $(SEARCH_OUT)/,$(SEARCH_CORNERS)) || rc=1; \
	exit $$rc

ci-time: venv
	$(PY) docs/make_ci_time.py build/signoff/idryx build/ci_time.txt

RUN ?= build/signoff/idryx
DOCS_OUT := build/docs
docs: venv
	rm -rf $(DOCS_OUT)
	mkdir -p $(DOCS_OUT)/docs $(DOCS_OUT)/model
	cp docs/datasheet.md $(DOCS_OUT)/docs/datasheet.md
	cp model/README.md $(DOCS_OUT)/model/README.md
	cp README.md $(DOCS_OUT)/README.md
	$(PY) docs/make_tables.py $(RUN) --datasheet $(DOCS_OUT)/docs/datasheet.md --model-readme $(DOCS_OUT)/model/README.md \
	  --readme $(DOCS_OUT)/README.md
	$(PY) docs/make_eye.py $(RUN)/spec/lane/tt $(DOCS_OUT)/docs/eye_tt.png
	if [ -f build/ci_time.txt ]; then \
	  $(PY) docs/make_ci_time.py $(RUN) build/ci_time.txt --doc $(DOCS_OUT)/docs/ci_time.md; \
	else echo "make docs: build/ci_time.txt is not there (.ci/run writes it): docs/ci_time.md left out"; fi
	cp $(DOCS_OUT)/docs/* docs/
	cp $(DOCS_OUT)/model/README.md model/README.md
	cp $(DOCS_OUT)/README.md README.md

# SIGNOFF_RELEASE=1: signoff run --release, the release bars (nothing may be open), and then only SIGNOFF PASS
# passes; unset: the plain run, which passes on PASS or OPEN (everything that failed is on the pending list).
SIGNOFF_RELEASE ?=
signoff: venv
	mkdir -p build
	signoff run signoff/idryx.toml $(if $(SIGNOFF_RELEASE),--release) 2>&1 | tee build/signoff.log; \
	rc=$${PIPESTATUS[0]}; last=$$(tail -n 1 build/signoff.log); \
	case "$$last" in \
	  "SIGNOFF PASS"*) [ $$rc -eq 0 ] ;; \
	  "SIGNOFF OPEN"*) if [ -n "$(SIGNOFF_RELEASE)" ]; then echo "a release takes no open row: $$last"; exit 1; fi; [ $$rc -eq 0 ] ;; \
	  *) echo "signoff did not end in PASS or OPEN: $$last"; exit 1 ;; \
	esac

release: venv channels rtl
	@$(MAKE) --no-print-directory signoff SIGNOFF_RELEASE=1

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"; cat signoff/pending

# make test's phases, each timed (wall seconds) into $(CI_TIMES) when .ci/run sets it: `<phase>_s = N`, or
# `failed = <phase>` for one that failed (the phases after it do not run).
TIMED = s=$$(date +%s.%N); $(MAKE) --no-print-directory $(2) $(1); rc=$$?; \
	if [ -n "$(CI_TIMES)" ]; then \
	  if [ $$rc -ne 0 ]; then echo "failed = $(1)" >> "$(CI_TIMES)"; fi; \
	  echo "$(1)_s = $$(awk -v a=$$s -v b=$$(date +%s.%N) 'BEGIN { printf "%.1f", b - a }')" >> "$(CI_TIMES)"; \
	fi; exit $$rc
test: venv
	@$(call TIMED,channels,)
	@$(call TIMED,rtl,)
	@$(call TIMED,unit,-o channels)
	@$(call TIMED,signoff,SIGNOFF_RELEASE=1)
	@$(MAKE) --no-print-directory pending
