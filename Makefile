PYTHON ?= python3
CONFIG := signoff/adc.toml

.PHONY: all rtl layout tables demo unit signoff test crossings clean

all: rtl

rtl: build/rtl/adc_ctrl.vvp

build/rtl/adc_ctrl.vvp: rtl/adc_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

layout: build/gds/integrator_core.gds

build/gds/integrator_core.gds: layout/integrator_core.py
	$(PYTHON) layout/integrator_core.py

tables:
	$(PYTHON) sizing/mos_tables.py
	$(PYTHON) sizing/switches.py

demo: rtl
	signoff sim $(CONFIG) conversion --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# pending is printed whatever the verdict; only PASS and OPEN pass
signoff: rtl
	signoff run $(CONFIG) | tee build/signoff.log
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: rtl unit layout signoff

# supply crossings outside CI: fast and hot at 2.2 V, slow and cold at 3.6 V
CROSSING_BENCHES := startup level_shift comparator phase_gen stability integrator
crossings: rtl
	mkdir -p build
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner ff_hot --at vdd=2.2; \
	  signoff sim $(CONFIG) $$bench --corner ss_cold --at vdd=3.6; \
	done 2>&1 | tee build/crossings.log

clean:
	rm -rf build
