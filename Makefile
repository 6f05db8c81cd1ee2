# didsar build, benches and tests

CONFIG := signoff/didsar.toml
BENCH ?= ramp
CORNER ?= tt

.PHONY: all build dac layout pictures test bench crossings sine linearity sweep flow signoff ci clean
all: build

include rtl/cosim.mk

build: cosim layout

# LAYOUT
# One Magic script a drawn block. Device cells go into build/layout beside the block, named
# after it, so the three scripts never share a cell.
DRAWN := vic sumnode comparator
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(DRAWN:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl
	mkdir -p build/layout
	rm -f build/layout/$*.mag build/layout/$*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	test -s $@ && test -s build/layout/$*.gds

# Layout pictures for the README, committed; KLayout's Python module runs outside CI
PYTHON_EXE ?= python3
pictures: layout
	for block in $(DRAWN); do \
	  $(PYTHON_EXE) tools/layout_png.py build/layout/$$block.gds doc/img/$${block}_layout.png || exit 1; \
	done

# analog/dac.spice is generated and committed
dac:
	tclsh tools/gen_dac.tcl analog/dac.spice

test: build
	bash tests/run_tests.sh

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)

# Crossing corners, outside CI: each block's shortest bench at every crossing. The ramp at the
# worst of them runs as `make bench CONFIG=benches/records.toml BENCH=ramp CORNER=a,b,c`.
CROSSINGS := ff_low_hot,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_rc_low,ff_hot_rc_high
JOBS ?= 4
crossings: build
	signoff sim benches/records.toml vic sah sah_idle sah_relaunch dac sumnode comparator stability pd \
	  --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# Transistor sine, outside CI: about 30 CPU minutes a corner on the drawn core
sine: build
	signoff sim benches/records.toml sine --corner $(CORNER) --out build/sine/$(CORNER)

# SEQUENCER FLOW
# rtl/seq.sv through OpenROAD-flow-scripts into build/flow/orfs on NUM_CORES cores (3 unless
# set), then its figures
flow:
	bash flow/bench.sh build/flow

# Model records, outside CI: DNL, INL and the spectrum at each CI corner, and SNDR against input
# frequency and amplitude at tt. The parameters come from the model bench at each corner, or
# from PARAMS (a parameter file or the word ideal) at all of them.
PARAMS ?=
linearity sweep: build
	tclsh tools/model_records.tcl $@ $(PARAMS)

signoff: build
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
