PYTHON ?= python3
CONFIG := signoff/adc.toml
PYTHON_PACKAGES := numpy pytest gdstk matplotlib
TOOLS := signoff ngspice iverilog verilator yosys openroad magic netgen klayout
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all setup rtl layout extracted rules tables demo unit logic flow signoff test crossings conversion-points agreement-points clean

all: rtl

# python packages that the project imports, and the tools of the machine image
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)
	$(PYTHON) -c "import pya" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check klayout
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@[ -d "$(PDK_ROOT)/ihp-sg13g2" ] || { echo "missing PDK: $(PDK_ROOT)/ihp-sg13g2" >&2; exit 1; }
	@[ -f "$(FLOW_HOME)/Makefile" ] || { echo "missing OpenROAD flow: $(FLOW_HOME)" >&2; exit 1; }

rtl: build/rtl/adc_ctrl.vvp

build/rtl/adc_ctrl.vvp: rtl/adc_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

layout: build/gds/integrator_core.gds build/gds/integrating_cap.gds build/gds/comparator.gds build/gds/bias.gds

build/gds/integrator_core.gds: layout/integrator_core.py layout/draw.py
	$(PYTHON) layout/integrator_core.py

build/gds/integrating_cap.gds: layout/integrating_cap.py layout/draw.py
	$(PYTHON) layout/integrating_cap.py

build/gds/comparator.gds: layout/comparator.py layout/draw.py
	$(PYTHON) layout/comparator.py

build/gds/bias.gds: layout/bias.py layout/draw.py
	$(PYTHON) layout/bias.py

# drawn blocks for the converter's benches, Magic's fingers joined. signoff extract checks
# LVS first, so a layout fault fails here and the core's own configuration must build the
# GDS alone. The comparator's and the bias's own configurations sign off on the joined
# netlists, which these rules write, so their extraction runs with that path cleared.
# The integrating capacitor has no multi-finger device and is signed off on Magic's netlist.
extracted: build/extracted/integrator_core_joined.spice build/extracted/comparator_joined.spice build/extracted/bias_joined.spice

build/extracted/integrator_core_joined.spice: build/gds/integrator_core.gds layout/join_fingers.py
	signoff extract signoff/core.toml integrator_core
	$(PYTHON) layout/join_fingers.py build/extracted/integrator_core.spice $@

build/extracted/comparator_joined.spice: build/gds/comparator.gds layout/join_fingers.py spice/comparator.spice
	signoff extract -D joined= signoff/comparator.toml comparator
	$(PYTHON) layout/join_fingers.py build/extracted/comparator.spice $@

build/extracted/bias_joined.spice: build/gds/bias.gds spice/bias.spice layout/join_fingers.py
	signoff extract -D joined= signoff/bias.toml bias
	$(PYTHON) layout/join_fingers.py build/extracted/bias.spice $@

# own measure of LU.b and the wide-metal spacing on every drawn block, also a bench
DRAWN := integrator_core integrating_cap comparator bias
rules: layout
	$(PYTHON) layout/rules.py $(DRAWN:%=build/gds/%.gds) > build/rules.txt
	@cat build/rules.txt
	@for cell in $(DRAWN); do \
	  grep -qx "$${cell}_lu_b_violations = 0" build/rules.txt && \
	  grep -qx "$${cell}_metal_space_violations = 0" build/rules.txt || exit 1; \
	done

tables:
	$(PYTHON) sizing/mos_tables.py
	$(PYTHON) sizing/switches.py

# plain conversion deck
# signoff sim empties its run folder, so the log and status stay beside it
DEMO_OUT := build/demo
demo: setup rtl layout extracted
	@echo "demo: 64 cycles at vin = 0.3 Vr on transistors at tt, 20 to 30 minutes of one core"
	@start=$$(date +%s); \
	{ signoff sim signoff/crossings.toml conversion_deck --corner tt --out $(DEMO_OUT); echo $$? > build/demo.status; } \
	  | tee build/demo.log; \
	elapsed=$$(( $$(date +%s) - start )); \
	code=$$(sed -n 's/^conversion_deck tt:.* code=\([0-9][0-9]*\).*/\1/p' build/demo.log); \
	if [ "$$(cat build/demo.status)" != 0 ] || [ -z "$$code" ]; then \
	  echo "demo: no code after $$elapsed s, see build/demo.log and $(DEMO_OUT)" >&2; exit 1; \
	fi; \
	echo "demo: code $$code (ideal 19) in $$((elapsed / 60)) min $$((elapsed % 60)) s"

unit:
	$(PYTHON) -m pytest -q tests

# controller in Icarus around the model, then through the stock flow
logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) flow/run.py

# every drawn block's own configuration, then the converter's; pending is printed
# whatever the verdict, and only PASS and OPEN pass
BLOCK_CONFIGS := core integrating_cap comparator bias
signoff: rtl layout extracted
	mkdir -p build
	for config in $(BLOCK_CONFIGS); do \
	  signoff run signoff/$$config.toml | tee build/signoff_$$config.log; \
	done
	signoff run $(CONFIG) | tee build/signoff.log
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for log in $(BLOCK_CONFIGS:%=build/signoff_%.log) build/signoff.log; do \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$log: no PASS or OPEN" >&2; exit 1; }; \
	done

test: setup rtl unit layout signoff

# crossings outside CI, two simulations at a time: fast and hot at 2.2 V, slow
# and cold at 3.6 V, and the passives crossed against the transistors, whose
# corners only signoff/crossings.toml defines; the residual deck runs without
# its mismatch samples there
CROSSING_BENCHES := startup level_shift comparator phase_gen stability charge
CROSSING_INPUTS := 0 0.3 1.0
CROSSING_OUT := build/signoff/crossings
PASSIVE_CORNERS := ss_cold_rc_bcs,ff_hot_rc_wcs
crossings: rtl layout extracted
	mkdir -p build
	( for vin in $(CROSSING_INPUTS); do \
	    signoff sim signoff/crossings.toml conversion_deck -j 1 --corner ff_hot --at vdd=2.2 --at vin_v=$$vin \
	      --out $(CROSSING_OUT)/conversion.ff_hot.$$vin & \
	    signoff sim signoff/crossings.toml conversion_deck -j 1 --corner ss_cold --at vdd=3.6 --at vin_v=$$vin \
	      --out $(CROSSING_OUT)/conversion.ss_cold.$$vin & \
	    wait; \
	  done; \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CONFIG) $$bench -j 1 --corner ff_hot --at vdd=2.2 --out $(CROSSING_OUT)/$$bench.ff_hot & \
	    signoff sim $(CONFIG) $$bench -j 1 --corner ss_cold --at vdd=3.6 --out $(CROSSING_OUT)/$$bench.ss_cold & \
	    wait; \
	    signoff sim signoff/crossings.toml $$bench -j 2 --corner $(PASSIVE_CORNERS) \
	      --out $(CROSSING_OUT)/$$bench.passives; \
	  done; \
	  signoff sim signoff/crossings.toml conversion_deck -j 2 --corner $(PASSIVE_CORNERS) \
	    --out $(CROSSING_OUT)/conversion.passives; \
	  signoff sim signoff/crossings.toml residual alternating -j 2 --samples 0 --corner $(PASSIVE_CORNERS) \
	    --out $(CROSSING_OUT)/channel.passives ) 2>&1 | tee build/crossings.log

# whole converter at both ends of the range at every corner, three simulations at
# a time, then an over-range conversion followed by a normal one at every corner,
# and an under-range one at ff_hot
POINT_INPUTS := 0 1.0
POINT_CORNERS := tt ss_cold ff_hot
POINT_UNDER_V := -0.05
POINT_OUT := build/signoff/points
conversion-points: rtl layout extracted
	mkdir -p build
	( for vin in $(POINT_INPUTS); do \
	    for corner in $(POINT_CORNERS); do \
	      signoff sim signoff/crossings.toml conversion_deck -j 1 --corner $$corner --at vin_v=$$vin \
	        --out $(POINT_OUT)/conversion.$$corner.$$vin & \
	    done; \
	    wait; \
	  done; \
	  for corner in $(POINT_CORNERS); do \
	    signoff sim signoff/crossings.toml overrange -j 1 --corner $$corner \
	      --out $(POINT_OUT)/overrange.$$corner & \
	  done; \
	  wait; \
	  signoff sim signoff/crossings.toml overrange -j 1 --corner ff_hot --at first_v=$(POINT_UNDER_V) \
	    --out $(POINT_OUT)/underrange.ff_hot ) 2>&1 | tee build/conversion_points.log

# model against transistors outside CI, at full scale and a low input at every
# corner; each run holds two simulations, so the three corners of an input go side by side
AGREEMENT_INPUTS := 1.0 0.05
AGREEMENT_CORNERS := tt ss_cold ff_hot
AGREEMENT_OUT := build/signoff/agreement
agreement-points: rtl layout extracted
	mkdir -p build
	( for vin in $(AGREEMENT_INPUTS); do \
	    for corner in $(AGREEMENT_CORNERS); do \
	      signoff sim $(CONFIG) conversion -j 1 --corner $$corner --at vin_v=$$vin \
	        --out $(AGREEMENT_OUT)/$$corner.$$vin & \
	    done; \
	    wait; \
	  done ) 2>&1 | tee build/agreement_points.log

clean:
	rm -rf build
