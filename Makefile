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
