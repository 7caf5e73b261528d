PYTHON ?= python3
CONFIG := signoff/adc.toml

.PHONY: all rtl tables demo unit signoff test clean

all: rtl

rtl: build/rtl/adc_ctrl.vvp

build/rtl/adc_ctrl.vvp: rtl/adc_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

tables:
	$(PYTHON) sizing/mos_tables.py
	$(PYTHON) sizing/switches.py

demo: rtl
	signoff sim $(CONFIG) conversion --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: rtl unit signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
