cells := qvco_core ldo bias cml_buffer cml_limiter xor_cell cml_flip_flop lead_output detector_load
netlists := $(cells:%=build/netlist/%.spice)

XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc -o build/netlist

.PHONY: all netlists gds extracted clean

all: netlists gds extracted

netlists: $(netlists) build/netlist/qvco_core_drawn.spice

# the core's schematic as drawn, for LVS: no wire or well estimates, varactors unit by unit
build/netlist/qvco_core_drawn.spice: build/netlist/qvco_core.spice quad_lo/netlist.py
	python3 -m quad_lo.netlist drawn $< > $@.part
	mv $@.part $@

# core layout; magic reads back any .mag left beside it, so the folder starts empty
gds: build/gds/qvco_core.gds

build/gds/qvco_core.gds: layout/qvco_core.tcl
	rm -rf build/gds && mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/qvco_core.tcl > magic.log 2>&1 < /dev/null
	@test -s $@

# magic's full rules on the core, the kit's false tap marks on varactor gates set apart
.PHONY: layout-drc
layout-drc: build/gds/qvco_core.gds
	python3 -m quad_lo.drc $< qvco_core

# the extracted core with its fingers and varactor units merged, for runs of the macro on the drawn core
extracted: build/extracted/qvco_core_merged.spice

build/extracted/qvco_core_merged.spice: build/gds/qvco_core.gds build/netlist/qvco_core_drawn.spice quad_lo/netlist.py
	signoff extract signoff/qvco_core.toml qvco_core
	python3 -m quad_lo.netlist merge build/extracted/qvco_core.spice qvco_core > $@.part
	mv $@.part $@

# the core schematic's extracted loads, taken again from the drawn core after a layout change
.PHONY: estimates
estimates: build/extracted/qvco_core_merged.spice
	python3 -m quad_lo.netlist estimates cells/qvco_core.sch $< > build/qvco_core.sch.part
	mv build/qvco_core.sch.part cells/qvco_core.sch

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

# the macro at the typical point alone: no mismatch samples and no tank offset; each of its rows
# must print as met, so a missed row, a run that gave no value or a failed command stops here.
# A missed row passes only while signoff/pending lists it, as signoff run treats it.
typical_rows := phase_error buffer_swing power phase_in_band
typical: netlists extracted
	signoff sim signoff/quad_lo.toml phase --corner typical --samples 0 --at skew=0 --out build/typical > build/typical.log 2>&1; \
	status=$$?; grep -E '^(phase typical|row )' build/typical.log; \
	grep -q '^phase typical' build/typical.log || { echo "typical: the phase bench gave no figures, see build/typical.log"; exit 1; }; \
	if grep -E '^row ' build/typical.log | grep -qv -E '^row [a-z_0-9]+, (met|measured|missed) '; then \
		echo "typical: a row gave no value, see build/typical.log"; exit 1; fi; \
	for row in $$(sed -n 's/^row \([a-z_0-9]*\), missed .*/\1/p' build/typical.log); do \
		grep -q "^quad_lo:spec:$$row " signoff/pending || { echo "typical: $$row is missed and not pending"; exit 1; }; \
	done; \
	if [ $$status != 0 ] && ! grep -q '^row [a-z_0-9]*, missed ' build/typical.log; then \
		echo "typical: signoff sim failed, see build/typical.log"; exit 1; fi; \
	for row in $(typical_rows); do \
		grep -q "^row $$row, met" build/typical.log || { echo "typical: $$row is not met"; exit 1; }; \
	done

signoff: netlists extracted
	signoff run signoff/quad_lo.toml -v

plots:
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	python3 doc/plots.py build/signoff/quad_lo build/records/model

crossing_corners := fast_hot_low,slow_hot_low,fast_cold_low,slow_cold_high,slow_passives_low,fast_passives_high
crossing_benches := ldo_line ldo_loop ldo_ripple buffer detector varactor_cv core_phase tune

# skew=0 keeps the typical-only coupling_offset run out of the crossings
.PHONY: crossings
crossings: netlists extracted
	mkdir -p build/crossings
	signoff sim crossings/quad_lo_crossings.toml $(crossing_benches) --corner $(crossing_corners) --samples 0 -j 6 \
		--out build/crossings/blocks > build/crossings/blocks.log 2>&1; blocks=$$?; \
	signoff sim crossings/quad_lo_crossings.toml phase --corner $(crossing_corners) --samples 0 --at skew=0 -j 6 \
		--out build/crossings/phase > build/crossings/phase.log 2>&1; phase=$$?; \
	cat build/crossings/blocks.log build/crossings/phase.log; \
	test $$blocks = 0 && test $$phase = 0

# the model's curves at each corner: frequency against vtune for every code, phase error against
# tank offset, phase noise against offset and frequency against supply, into record.json
.PHONY: records
records: netlists extracted
	mkdir -p build/records
	signoff sim records/quad_lo_records.toml model_record --corner typical,slow_cold,fast_hot --samples 0 -j 3 \
		--out build/records/model > build/records/model.log 2>&1; status=$$?; \
	cat build/records/model.log; test $$status = 0

# the phase bench's mismatch by its spread, 64 samples at typical and 32 at slow_cold and fast_hot;
# designs are compared on these sigmas
.PHONY: mismatch
mismatch: netlists extracted
	mkdir -p build/mismatch
	status=0; for run in typical:64 slow_cold:32 fast_hot:32; do \
		corner=$${run%:*}; \
		signoff sim records/quad_lo_mismatch.toml phase --corner $$corner --samples $${run#*:} --at skew=0 -j 8 \
			--out build/mismatch/$$corner > build/mismatch/$$corner.log 2>&1 || status=1; \
		grep -E "^row mismatch_[a-z]+_$$corner," build/mismatch/$$corner.log; \
	done; test $$status = 0

# the start bench run on to 3 us, for the frequency at 1 us against the value it settles to;
# start_flags=--schematic runs the core's schematic while the layout is redrawn
start_flags ?=
.PHONY: start-settle
start-settle: netlists extracted
	mkdir -p build/start_settle
	signoff sim signoff/quad_lo.toml start --corner typical,slow_cold,fast_hot --samples 0 --at stop=3u -j 3 $(start_flags) \
		--out build/start_settle/run > build/start_settle/run.log 2>&1; status=$$?; \
	grep -E '^start ' build/start_settle/run.log | tr ',' '\n' | grep -E '^start |frequency_|well_'; test $$status = 0

# a band bit switched on at 60 ns at each corner, run on to 4 us, against the start-up time
.PHONY: band-step
band-step: netlists extracted
	mkdir -p build/band_step
	signoff sim records/quad_lo_band_step.toml band_step --corner typical,slow_cold,fast_hot --samples 0 --at stop=4u -j 3 \
		--out build/band_step/run > build/band_step/run.log 2>&1; status=$$?; \
	grep -E '^(band_step |row band_step)' build/band_step/run.log; test $$status = 0

# each device group's share of the phase error at typical, from one-sigma moves of every device
.PHONY: contributions
contributions: netlists extracted
	mkdir -p build/contribution
	signoff sim records/quad_lo_mismatch.toml contribution --corner typical --samples 0 \
		--out build/contribution/run > build/contribution/run.log 2>&1; status=$$?; \
	cat build/contribution/run/spec/contribution/typical/contribution.txt; test $$status = 0

# common-mode capacitance on the i core's tank nodes and tap at twice the lo frequency, block by
# block, at the three corners; on the core's schematic, whose extracted loads name the wiring apart
.PHONY: budget
budget: netlists
	mkdir -p build/budget
	signoff sim records/quad_lo_budget.toml budget --corner typical,slow_cold,fast_hot --samples 0 --schematic -j 2 \
		--out build/budget/run > build/budget/run.log 2>&1; status=$$?; \
	cat build/budget/run.log; test $$status = 0

# the test-mode reading's spread over 64 samples at typical, then the limiters' and the detector's
# shares, each run with the mismatch taken off the other test-mode cells
testmode_cells := cml_limiter xor_cell cml_flip_flop lead_output detector_load

.PHONY: testmode-shares
testmode-shares: netlists extracted
	mkdir -p build/shares/quiet
	for cell in $(testmode_cells); do \
		python3 -m quad_lo.netlist quiet build/netlist/$$cell.spice > build/shares/quiet/$$cell.spice || exit 1; \
	done
	status=0; for config in testmode testmode_limiters testmode_detector; do \
		signoff sim records/quad_lo_$$config.toml testmode --corner typical --samples 64 -j 8 \
			--out build/shares/$$config > build/shares/$$config.log 2>&1 || status=1; \
		grep -E "^row testmode_" build/shares/$$config.log; \
	done; test $$status = 0

# picture of the drawn core for the datasheet
.PHONY: layout-plot
layout-plot: build/gds/qvco_core.gds
	klayout -zz -rd gds=$< -rd png=doc/layout.png -r doc/layout_plot.py
