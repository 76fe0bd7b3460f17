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

# the macro at the typical point alone: no mismatch samples and no tank offset
typical: netlists
	signoff sim signoff/quad_lo.toml phase --corner typical --samples 0 --at skew=0 --out build/typical > build/typical.log
	grep -E '^phase typical' build/typical.log
	! grep -E 'row (phase_error|buffer_swing|power|phase_in_band), missed|[Ee]rror' build/typical.log

signoff: netlists
	signoff run signoff/quad_lo.toml -v

plots:
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	python3 doc/plots.py build/signoff/quad_lo

crossing_corners := fast_hot_low,slow_hot_low,fast_cold_low,slow_cold_high,slow_passives_low,fast_passives_high
crossing_benches := ldo_line ldo_loop ldo_ripple buffer detector varactor_cv core_phase tune

# skew=0 keeps the typical-only coupling_offset run out of the crossings
.PHONY: crossings
crossings: netlists
	mkdir -p build/crossings
	signoff sim crossings/quad_lo_crossings.toml $(crossing_benches) --corner $(crossing_corners) --samples 0 -j 6 \
		--out build/crossings/blocks > build/crossings/blocks.log 2>&1; blocks=$$?; \
	signoff sim crossings/quad_lo_crossings.toml phase --corner $(crossing_corners) --samples 0 --at skew=0 -j 6 \
		--out build/crossings/phase > build/crossings/phase.log 2>&1; phase=$$?; \
	cat build/crossings/blocks.log build/crossings/phase.log; \
	test $$blocks = 0 && test $$phase = 0
