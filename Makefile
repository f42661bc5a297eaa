# fcpll: the main job (make), the check CI runs (make test), and the longer sweeps.
#
#   make             tuning and loop benches at tt; writes doc/plots/tuning.png, doc/plots/lock.png
#   make test        unit tests of the measurement code, then `signoff run` (SIGNOFF FAIL fails)
#   make behavioural the loop closed on behavioural blocks, then with each transistor block swapped in
#   make cases       rewrites the synthetic waveforms of tests/cases/
#   make window-ends the loop locked near each end of the vctrl window (lock_window_ends), one
#                    settling run for each corner:vctrl pair in WINDOW_ENDS; the figures go to
#                    build/window-ends-CORNER-V.txt (about 10-20 core-minutes a pair)
#   make mutations   each deliberate test bug of tests/mutations/ on a copy: the model's tests must fail
#   make startup-crossings  the start-up bench at slow devices, 0 C and fast devices, 100 C, 0.665 V
#   make clean

CORNER ?= tt
PYTHON ?= python3
export FCPLL_CORNER := $(CORNER)

.PHONY: all tuning loop plots test unit signoff behavioural cases window-ends mutations startup-crossings clean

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

# Run the crossings outside signoff's corners: the corner's process and passives with its
# temperature or supply overridden. Slow and cold, band 16 runs near 1.5 GHz, so its window
# is 16 ns to hold the 20 periods that the measurement needs.
startup-crossings: | build
	bash -o pipefail -c 'SIGNOFF_DIR=build/startup/ss_0C FCPLL_CORNER=ss_hot SIGNOFF_TEMP=0 \
		FCPLL_STARTUP_WINDOW=16e-9 tclsh benches/startup.tcl | tee build/startup-ss_0C.txt'
	bash -o pipefail -c 'SIGNOFF_DIR=build/startup/ff_100C_0v665 FCPLL_CORNER=ff_cold SIGNOFF_TEMP=100 \
		SIGNOFF_VDD=0.665 tclsh benches/startup.tcl | tee build/startup-ff_100C_0v665.txt'

cases:
	$(PYTHON) tests/cases/make_cases.py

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
