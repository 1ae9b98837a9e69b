SHELL := /bin/bash
PYTHON ?= python3
IVERILOG ?= iverilog
PYTHON_EXE ?= /opt/eda/bin/python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps rtl rtl-test convert layout layout-png plots power-plot model-sweep test review review-r2 review-r4 review-r5 clean

all: deps rtl layout convert

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build
	touch $@

# controller
build/rtl/eskar_ctrl.vvp: rtl/eskar_ctrl.sv tb/eskar_ctrl_cosim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -gno-specify -s eskar_ctrl_cosim -o $@ tb/eskar_ctrl_cosim.sv rtl/eskar_ctrl.sv \
		$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
		$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v \
		2> build/rtl/eskar_ctrl.iverilog.log || { cat build/rtl/eskar_ctrl.iverilog.log; exit 1; }

rtl: build/rtl/eskar_ctrl.vvp

# the controller's testbench and reset test around the core model
rtl-test: deps
	$(PYTHON) benches/controller_bench.py

# drawn blocks, and their pictures in doc/
# The kit's PCell library writes and removes fixed files in /tmp when it loads, so two layout builds
# at once (the faults' copies) race; the lock runs one at a time.
PCELL_LOCK := flock /tmp/eskar-pcell.lock
DRIVERS := $(foreach units,1 2 4 8 16,build/layout/driver_u$(units).gds)

layout: build/layout/cdac.gds build/layout/comparator.gds build/layout/sampler.gds $(DRIVERS)

build/layout/cdac.gds: layout/cdac.py
	$(PCELL_LOCK) $(PYTHON_EXE) layout/cdac.py $@

build/layout/%.gds: layout/%.py layout/kit.py
	$(PCELL_LOCK) $(PYTHON_EXE) $< $@

# one script draws the five driver sizes
$(DRIVERS) &: layout/driver.py layout/kit.py
	$(PCELL_LOCK) $(PYTHON_EXE) layout/driver.py build/layout

layout-png: doc/cdac_layout.png doc/comparator_layout.png doc/sampler_layout.png doc/driver_layout.png

doc/%_layout.png: build/layout/%.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@

doc/driver_layout.png: build/layout/driver_u16.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@

# datasheet plots from a nominal model run at tt
plots: deps layout
	signoff sim signoff/eskar.toml model --corner tt --samples 0 --out build/plots
	$(PYTHON) -m eskar.plots build/plots/spec/model/tt doc "model, tt, nominal devices"

# the macro's power against the conversion rate, from the convert bench and the controller's flow at tt
power-plot: deps rtl layout
	signoff sim signoff/eskar.toml convert --corner tt --out build/power
	signoff sim signoff/eskar.toml controller_flow --corner tt --out build/power-flow
	$(PYTHON) -m eskar.power build/power/spec/convert/tt/run.log build/power-flow/spec/controller_flow/tt/command.log \
		doc/power_rate.png "power against rate, convert and controller flow at tt"

# the model over 64 fixed seeds at each corner, summarised in doc/model_sweep.csv
SWEEP_CORNERS := tt slow fast

model-sweep: deps layout
	status=0; pids=""; \
	for corner in $(SWEEP_CORNERS); do \
	  ESKAR_MODEL_SWEEP=64 signoff sim signoff/eskar.toml model --corner $$corner --samples 0 \
	    --out build/sweep/$$corner > build/sweep-$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	exit $$status
	$(PYTHON) -m eskar.sweep build/sweep doc/model_sweep.csv $(SWEEP_CORNERS)

# main job: calibrate and convert on transistors
convert: deps rtl
	signoff sim signoff/eskar.toml convert --corner $(CORNER)

test: deps rtl layout
	$(PYTHON) -m pytest -q tests
	mkdir -p build/logs
	@# the configurations run at once, and each one's exit status is checked
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# design review runs, results recorded in doc/design_review.rst
review: review-r2 review-r4 review-r5

review-r2: deps rtl
	ESKAR_TOP_RST_DELAY=0.5e-9 signoff sim signoff/eskar.toml calibrate --corner tt --samples 0 --out build/review-r2

review-r4: deps rtl
	ESKAR_DRAW_SIGMA=0 signoff sim signoff/eskar.toml calibrate --corner tt --out build/review-r4

review-r5: deps
	rm -rf build/review-r5
	mkdir -p build/review-r5
	git ls-files | tar -cf - -T - | tar -xf - -C build/review-r5
	cd build/review-r5 && patch -p1 < tests/faults/narrow_top_switch.patch
	$(MAKE) -C build/review-r5 layout
	cd build/review-r5 && signoff sim signoff/eskar.toml track --corner slow

clean:
	rm -rf build
