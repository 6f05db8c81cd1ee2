# didsar build, benches and tests

CONFIG := signoff/didsar.toml
BENCH ?= ramp
CORNER ?= tt

.PHONY: all build dac test bench sine signoff ci clean
all: build

include rtl/cosim.mk

build: cosim

# analog/dac.spice is generated and committed
dac:
	tclsh tools/gen_dac.tcl analog/dac.spice

test: build
	bash tests/run_tests.sh

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# transistor sine, outside CI: 8 to 10 CPU minutes a corner in the development build
sine: build
	signoff sim benches/records.toml sine --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
