# hacmon build and verification

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hacmon.toml

.PHONY: all setup gmid rtl layout sim speed mismatch main_tt drift test pytest signoff clean

all: rtl

# the project and the packages it imports, installed from this checkout unless it already is
setup:
	@$(PYTHON) -c "import sys, pathlib, numpy, pytest, gdstk, hacmon; \
	sys.exit(pathlib.Path(hacmon.__file__).resolve().parents[1] != pathlib.Path.cwd().resolve())" 2>/dev/null \
	|| $(PYTHON) -m pip install -q -e ".[test,layout]"

gmid: setup
	$(PYTHON) scripts/gmid.py --out build/gmid

rtl: build/rtl/hacmon_ctrl.vvp

build/rtl/hacmon_ctrl.vvp: rtl/hacmon_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the drawn quantizer core, which every modulator deck simulates extracted
layout: build/layout/nsq.gds

build/layout/nsq.gds: layout/nsq.py | setup
	$(PYTHON) layout/nsq.py

# main job: the modulator at tt on the half-scale input
sim: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) mod_dc --corner tt
	$(PYTHON) scripts/speed.py build/signoff/hacmon.sim.mod_dc/spec/mod_dc/tt 163e-6

# cost of a modulator sample on one ngspice thread
speed: setup rtl layout
	$(SIGNOFF) sim benches/speed.toml speed --corner tt
	$(PYTHON) scripts/speed.py build/signoff/speed.sim.speed/spec/speed/tt 10.7e-6

# fixed-seed mismatch figures, eight samples at tt
mismatch: setup
	$(SIGNOFF) sim $(CONFIG) mm_cmp mm_dac mm_nsq mm_ota1 --corner tt --samples 8 -j 2

# the 288-sample sine record at tt alone
main_tt: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) mod_sine --corner tt

# coefficient drift of the ideal loop, each coefficient 20% off alone, into build/drift
drift: setup
	$(PYTHON) scripts/drift.py --out build/drift/drift.csv

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q

signoff: rtl layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/nsq.toml

clean:
	rm -rf build
