# fcpll: the main job (make), the check CI runs (make test), and the longer sweeps.
#
#   make             tuning and loop benches at tt; writes doc/plots/tuning.png, doc/plots/lock.png
#   make test        unit tests of the measurement code, then `signoff run` (SIGNOFF FAIL fails)
#   make behavioural the loop closed on behavioural blocks, then with each transistor block swapped in
#   make cases       rewrites the synthetic waveforms of tests/cases/
#   make startup-crossings  the start-up bench at slow devices, 0 C and fast devices, 100 C, 0.665 V
#   make clean

CORNER ?= tt
PYTHON ?= python3
export FCPLL_CORNER := $(CORNER)

.PHONY: all tuning loop plots test unit signoff behavioural cases startup-crossings clean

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

clean:
	rm -rf build
