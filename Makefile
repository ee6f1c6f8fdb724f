# osapa24: a 2.4 GHz differential class-E PA macro on IHP SG13G2.
# Only `signoff run` judges; `make test` runs it and prints the pending list.
SHELL := /bin/bash
CONFIG := signoff/osapa24.toml
SIGNOFF ?= signoff
PYTHON ?= python3
BENCHES := pout wake pdown vpeak rf_idle cmp_offset cmp_swap detector
# the crossings that the four corners do not pair (doc/crossings.md), in dev/cross.toml
CROSS := dev/cross.toml
CROSSINGS := x_ss_cold_hi x_ff_hot_lo x_ff_hot_wcs x_ss_hot_bcs
CORNERS := tt ss_cold ss_hot ff_hot
# the vpeak row holds at VDDPA = 0.95 V (its `at` in the locked limits); rf_idle runs with the
# coils lossless in series and with their full DC resistance (its row's `at`)
AT = $$(case $$b in vpeak) echo --at vdd_pa=0.95;; rf_idle) echo --at coil_rfrac=0,1;; esac)
# the idle macro's small-signal stability (dev/idle_ac.sp) at 72 crossings
IDLE_AT := --corner tt,ss_hot,ff_hot --at temp=-40,27,85 --at vdd=1.08,1.32 --at vdd_pa=0.85,0.95 --at coil_rfrac=0,1

.PHONY: all tables tt corners mc cal crossings idle loop test unit core model burst selftest clean

all: tt

# gm/ID, switch and driver-delay tables from the kit (generated, committed)
tables: $(wildcard tables/*.csv)
tables/%.csv: scripts/tables.py signoff/osapa24.limits.toml
	$(PYTHON) scripts/tables.py

# every bench at tt, printing its figures
tt:
	@set -e; for b in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$b --corner tt --samples 0 $(AT); done

# every bench at every corner of the specification, nominal devices
corners:
	@set -e; for c in $(CORNERS); do for b in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c --samples 0 $(AT); done; done

# the fixed-seed mismatch runs (20 samples, as the rows): comparator offset and detector
mc:
	@set -e; for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) cmp_offset --corner $$c --samples 20; \
	  $(SIGNOFF) sim $(CONFIG) detector --corner $$c --samples 20; done

# the two-phase detector bench against the tester's full search at tt (the row det_loop runs ss_cold)
loop:
	$(SIGNOFF) sim $(CONFIG) detector_loop --corner tt --samples 0 --at loop_part=0,1,2

# each block's shortest bench at the crossings (doc/crossings.md); vpeak where VDDPA is 0.95 V
crossings:
	@set -e; for c in $(CROSSINGS); do for b in pout wake cmp_offset cmp_swap detector_uncal; do \
	  $(SIGNOFF) sim $(CROSS) $$b --corner $$c --samples 0; done; done; \
	for c in x_ss_cold_hi x_ff_hot_wcs; do $(SIGNOFF) sim $(CROSS) vpeak --corner $$c --samples 0; done

# the enabled macro with no RF drive, small signal: each port's least conductance (dev/idle.toml)
idle:
	$(SIGNOFF) sim dev/idle.toml idle_ac $(IDLE_AT)

# the detector's one-point calibration (generated: benches/detector_cal.txt)
cal:
	$(PYTHON) benches/detector_cal.py

# the project's own checks of its scripts
unit:
	$(PYTHON) -m pytest -q tests

# the sign-off: its last line is the verdict; only SIGNOFF PASS is signed off.
# SIGNOFF FAIL (exit 1) or ERROR (exit 2) fails this target; OPEN lists what is pending.
test: unit
	@rc=0; $(SIGNOFF) run $(CONFIG) || rc=$$?; \
	echo "== pending (signoff/pending): what is not met or not built yet"; \
	cat signoff/pending; exit $$rc

core:
	@echo "make core: the drawn core (layout/pa_core.py, DRC, LVS, extraction) is not built yet (signoff/pending: pa_core)"; exit 2
model:
	@echo "make model: the Python model is not built yet (signoff/pending: model_pout)"; exit 2
burst:
	@echo "make burst: the GMSK burst needs the Python model, not built yet (signoff/pending: model_pout)"; exit 2
selftest:
	@echo "make selftest: the test-mode bench needs the sequencer, not built yet (signoff/pending: selftest)"; exit 2

clean:
	rm -rf build
