# hacmon build and verification

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hacmon.toml

.PHONY: all gmid rtl sim test speed clean

all: gmid rtl

gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid

rtl: build/rtl/hacmon_ctrl.vvp

build/rtl/hacmon_ctrl.vvp: rtl/hacmon_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

clean:
	rm -rf build
