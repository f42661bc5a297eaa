# fcpll: the main job (make), the check CI runs (make test), and the longer sweeps.
#
#   make             tuning and loop benches at tt; writes doc/plots/tuning.png, doc/plots/lock.png
#   make test        unit tests of the measurement code, then `signoff run` (SIGNOFF FAIL fails)
#   make behavioural the loop closed on behavioural blocks, then with each transistor block swapped in
#   make cases       rewrites the synthetic waveforms of tests/cases/
#   make window-ends the loop locked near each end of the vctrl window, one
#                    settling run for each corner:vctrl pair in WINDOW_ENDS; the figures go to
#                    build/window-ends-CORNER-V.txt (about 10-14 core-minutes an end)
#   make mutations   each deliberate test bug of tests/mutations/ on a copy: the model's tests must fail
#   make crossings   each block's shortest bench at the four crossings, by signoff sim, into
#                    build/crossings/; then doc/crossings.md from every run found there
#   make startup-crossings  the start-up bench alone at the two device crossings
#   make wireloads   every bench at every corner with cwire doubled to 0.3 fF, against 0.15 fF;
#                    writes doc/wire_loads_table.md (WL_NOMINAL=FILE takes the 0.15 fF figures
#                    from a whole signoff run's spec/values.csv of the same design, with
#                    WL_NOMINAL_RUN naming that run)
#   make ripple      20 mV of VDD ripple swept over 0.1-100 MHz at each corner (benches/ripple.tcl,
#                    one corner after another, into build/ripple-runs/); writes doc/ripple.md and
#                    doc/plots/ripple.png
#   make clean

CORNER ?= tt
PYTHON ?= python3
export FCPLL_CORNER := $(CORNER)

.PHONY: all tuning loop plots test unit signoff behavioural cases window-ends mutations crossings crossings-doc startup-crossings wireloads ripple ripple-doc clean

all: plots

tuning:
	tclsh benches/tuning.tcl | tee build/tuning-$(CORNER).txt

loop:
	tclsh benches/loop.tcl | tee build/loop-$(CORNER).txt

build:
	mkdir -p build

tuning loop: | build

plots: tuning loop
	$(PYTHON) -m measure.plots tuning build/tuning/$(CORNER)/tuning.csv doc/plots/tuning.png
	$(PYTHON) -m measure.plots lock build/loop/$(CORNER)/settle.txt doc/plots/lock.png

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# signoff exits 1 on SIGNOFF FAIL and 0 on OPEN; the pending list is printed either way.
signoff:
	signoff run signoff/fcpll.toml; rc=$$?; echo "---- signoff/pending ----"; cat signoff/pending; exit $$rc

behavioural: | build
	tclsh benches/loop_behavioural.tcl
	tclsh benches/loop_behavioural.tcl cp
	tclsh benches/loop_behavioural.tcl cp pfd
	tclsh benches/loop_behavioural.tcl cp pfd bias
	tclsh benches/loop_behavioural.tcl cp pfd bias ladder

# each end at the corner where the pump's mismatch there is largest (the pump bench)
WINDOW_ENDS ?= ss_hot:0.45 ff_cold:0.25

window-ends: | build
	@for p in $(WINDOW_ENDS); do \
	  c=$${p%%:*}; v=$${p##*:}; \
	  echo "window end $$v V at $$c"; \
	  FCPLL_CORNER=$$c tclsh benches/loop.tcl window-end $$v > build/window-ends-$$c-$$v.txt || exit 1; \
	  grep '^we_' build/window-ends-$$c-$$v.txt; \
	done

# Crossings: a corner's process with its temperature, supply or passives overridden.
CROSSING_ss_0C = --corner ss_hot --at temp=0
CROSSING_ff_100C_0v665 = --corner ff_cold --at temp=100 --at vdd=0.665
CROSSING_ff_rc1v2 = --corner ff_cold --at rfac=1.2 --at cfac=1.2
CROSSING_ss_rc0v8 = --corner ss_hot --at rfac=0.8 --at cfac=0.8
CROSSINGS ?= ss_0C ff_100C_0v665 ff_rc1v2 ss_rc0v8
CROSSING_BENCHES ?= bias pump bank regulator startup tuning
# quadrature (about 11 core-minutes a run) at one crossing; the loop (about 20) at none unless set
QUADRATURE_CROSSINGS ?= ss_0C
LOOP_CROSSINGS ?=
# Slow and cold, and fast with R and C x1.2, the start-up band runs near 1.5 GHz, so the
# start-up window is 16 ns to hold the 20 periods that its measurement needs (12 ns held 18).
ENV_startup_ss_0C = FCPLL_STARTUP_WINDOW=16e-9
ENV_startup_ff_rc1v2 = FCPLL_STARTUP_WINDOW=16e-9

# Run one bench at one crossing: bench crossing. A run that misses a row or fails is kept
# with its exit code, and the sweep goes on; the doc says which.
define crossing_run
	@d=build/crossings/$(1)/$(2); rm -rf $$d; mkdir -p $$d; \
	echo "$(CROSSING_$(2))" > $$d/args; \
	{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no | grep -q . && echo dirty || echo clean; } > $$d/commit; \
	echo "crossing $(2): signoff sim $(1) $(CROSSING_$(2))"; \
	env $(ENV_$(1)_$(2)) /usr/bin/time -f '%U %S' -o $$d/cpu \
	  signoff sim signoff/fcpll.toml $(1) $(CROSSING_$(2)) --out $$d/run > $$d/stdout 2>&1; \
	echo $$? > $$d/rc; \
	if [ -f $$d/run/spec/values.csv ]; then cp $$d/run/spec/values.csv $$d/values.csv; fi; \
	grep -E '^row ' $$d/stdout || tail -3 $$d/stdout

endef

crossings: | build
	$(foreach b,$(CROSSING_BENCHES),$(foreach x,$(CROSSINGS),$(call crossing_run,$(b),$(x))))
	$(foreach x,$(QUADRATURE_CROSSINGS),$(call crossing_run,quadrature,$(x)))
	$(foreach x,$(LOOP_CROSSINGS),$(call crossing_run,loop,$(x)))
	$(PYTHON) -m measure.crossings build/crossings doc/crossings.md

crossings-doc:
	$(PYTHON) -m measure.crossings build/crossings doc/crossings.md

startup-crossings:
	$(MAKE) crossings CROSSING_BENCHES=startup CROSSINGS="ss_0C ff_100C_0v665" QUADRATURE_CROSSINGS= LOOP_CROSSINGS=

cases:
	$(PYTHON) tests/cases/make_cases.py

# Wire loads in place of layout (nothing analog is drawn on ASAP7). Each bench runs its three
# corners in one signoff sim call; benches run one after another (each call runs its corners in
# parallel, the tuning bench six). A bench that fails is recorded in status.txt and its rows
# print as missing; the table is written either way.
WL_BENCHES ?= bias bank pump regulator startup tuning spur quadrature model supply loop
WL_NOMINAL ?=
wireloads: | build
	@if [ -n "$(WL_NOMINAL)" ] && [ -z "$(WL_NOMINAL_RUN)" ]; then \
	  echo "make wireloads: WL_NOMINAL needs WL_NOMINAL_RUN, the run that wrote it"; exit 2; fi
	@mkdir -p build/wireloads; rm -f build/wireloads/*; \
	if [ -n "$(WL_NOMINAL)" ]; then cp $(WL_NOMINAL) build/wireloads/all.nominal.csv; fi; \
	for b in $(WL_BENCHES); do \
	  for v in nominal doubled; do \
	    if [ $$v = nominal ] && [ -n "$(WL_NOMINAL)" ]; then continue; fi; \
	    at=""; if [ $$v = doubled ]; then at="--at cwire=0.3e-15"; fi; \
	    signoff sim signoff/fcpll.toml $$b $$at > build/wireloads/$$b.$$v.txt 2>&1; rc=$$?; \
	    echo "$$b $$v exit $$rc" | tee -a build/wireloads/status.txt; \
	    cp build/signoff/fcpll.sim.$$b/spec/values.csv build/wireloads/$$b.$$v.csv \
	      || echo "$$b $$v: no values table" | tee -a build/wireloads/status.txt; \
	  done; \
	done; \
	{ echo "<!-- generated by make wireloads (measure/wireloads.py) from signoff sim runs; do not edit -->"; \
	  run="signoff sim on $$(git describe --always --dirty)"; \
	  if [ -n "$(WL_NOMINAL)" ]; then run="0.3 fF by $$run, 0.15 fF from $(WL_NOMINAL_RUN)"; fi; \
	  $(PYTHON) -m measure.wireloads build/wireloads signoff/fcpll.toml "$$run"; \
	  echo; echo "Runs:"; echo; sed 's/^/    /' build/wireloads/status.txt; } > doc/wire_loads_table.md

# Ripple sweep: each corner's run keeps its commit and exit code beside its output, and the sweep
# goes on past a failed corner; the doc says which.
RIPPLE_CORNERS ?= tt ss_hot ff_cold
ripple: | build
	@mkdir -p build/ripple-runs; \
	for c in $(RIPPLE_CORNERS); do \
	  echo "ripple bench at $$c"; \
	  { git rev-parse --short HEAD; git status --porcelain --untracked-files=no | grep -q . && echo dirty || echo clean; } > build/ripple-runs/$$c.commit; \
	  rm -f build/ripple-runs/$$c.csv; \
	  FCPLL_CORNER=$$c tclsh benches/ripple.tcl > build/ripple-runs/$$c.txt 2> build/ripple-runs/$$c.err; \
	  echo $$? > build/ripple-runs/$$c.rc; \
	  if [ -f build/ripple/$$c/ripple.csv ]; then cp build/ripple/$$c/ripple.csv build/ripple-runs/$$c.csv; fi; \
	  grep -E '^(ripple_jitter_pp_max_ps|ripple_worst_f_mhz|below_bw_max_ps|ripple_checks_failed|ripple_cpu_min) ' build/ripple-runs/$$c.txt || tail -3 build/ripple-runs/$$c.err; \
	done
	$(MAKE) ripple-doc

ripple-doc:
	$(PYTHON) -m measure.ripple doc build/ripple-runs doc/ripple.md
	$(PYTHON) -m measure.plots ripple build/ripple-runs doc/plots/ripple.png

# Each patch goes on a copy of the tree in a temporary folder; pytest must end in failed tests
# there (exit 1). A patch that does not apply, a crash or a pass fails the target.
MODEL_TESTS = tests/test_model.py tests/test_isf.py tests/test_headnoise.py
mutations:
	@tmp=$$(mktemp -d); bad=0; \
	for p in tests/mutations/*.patch; do \
	  rm -rf $$tmp/tree; mkdir $$tmp/tree; \
	  tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $$tmp/tree; \
	  if ! patch -s -p1 -d $$tmp/tree < $$p; then echo "$$p: does not apply"; bad=1; continue; fi; \
	  (cd $$tmp/tree && $(PYTHON) -m pytest -q -p no:cacheprovider $(MODEL_TESTS) > $$tmp/log 2>&1); rc=$$?; \
	  if [ $$rc -eq 1 ]; then echo "$$p: caught ($$(tail -1 $$tmp/log | tr -d =))"; \
	  else echo "$$p: NOT caught (pytest exit $$rc)"; bad=1; fi; \
	done; rm -rf $$tmp; \
	if [ $$bad -ne 0 ]; then echo "mutations: FAIL"; exit 1; fi; echo "mutations: every one caught"

clean:
	rm -rf build
