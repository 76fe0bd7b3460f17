cells := qvco_core ldo bias cml_buffer cml_limiter phase_detector
netlists := $(cells:%=build/netlist/%.spice)

XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc -o build/netlist

.PHONY: all netlists clean

all: netlists

netlists: $(netlists)

build/netlist/%.spice: cells/%.sch cells/xschemrc | build/netlist
	$(XSCHEM) $<
	@test -s $@

build/netlist:
	mkdir -p $@ $(HOME)/.xschem

clean:
	rm -rf build

.PHONY: test typical signoff plots
test:
	python3 -c 'import pytest, numpy' 2>/dev/null || python3 -m pip install -q pytest numpy
	python3 -m pytest -q tests

typical: netlists
	signoff sim signoff/quad_lo.toml phase --corner typical

signoff: netlists
	signoff run signoff/quad_lo.toml -v

plots:
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	python3 doc/plots.py build/signoff/quad_lo
