SHELL := /bin/bash
PYTHON ?= python3
IVERILOG ?= iverilog
CORNER ?= tt

.PHONY: all rtl rtl-test convert test pending clean

all: rtl convert

# controller
build/rtl/eskar_ctrl.vvp: rtl/eskar_ctrl.sv tb/eskar_ctrl_cosim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s eskar_ctrl_cosim -o $@ tb/eskar_ctrl_cosim.sv rtl/eskar_ctrl.sv

build/rtl/eskar_ctrl_tb.vvp: rtl/eskar_ctrl.sv tb/eskar_ctrl_tb.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s eskar_ctrl_tb -o $@ tb/eskar_ctrl_tb.sv rtl/eskar_ctrl.sv

rtl: build/rtl/eskar_ctrl.vvp

rtl-test: build/rtl/eskar_ctrl_tb.vvp
	vvp -n $<

# main job
convert: rtl
	signoff sim signoff/eskar.toml convert --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests
	signoff run signoff/eskar.toml
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
