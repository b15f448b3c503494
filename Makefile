RTL := rtl/ardelt_seq.sv rtl/ardelt_decim.sv rtl/ardelt_logic.sv rtl/ardelt_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim check test clean

all: build/ardelt_cosim.vvp

build/ardelt_cosim.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)

sim: all
	signoff sim signoff/ardelt.toml adc --corner tt

test: all
	python3 -m pytest -q tests

check: test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
