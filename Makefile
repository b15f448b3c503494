RTL := rtl/ardelt_seq.sv rtl/ardelt_decim.sv rtl/ardelt_logic.sv rtl/ardelt_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim check test layout layout_picture crossings timestep clean

all: build/ardelt_cosim.vvp

build/ardelt_cosim.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)

sim: all
	signoff sim signoff/ardelt.toml adc --corner tt

test: all
	python3 -m pytest -q tests

layout:
	mkdir -p build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ardelt_integ1.py -rd gds=build/ardelt_integ1.gds
	python3 layout/rule_margins.py build/ardelt_integ1.gds ardelt_integ1

layout_picture: layout
	klayout -zz -r layout/render.py -rd gds=build/ardelt_integ1.gds -rd png=doc/integ1_layout.png

crossings: all
	python3 benches/crossings.py --out build/crossings

timestep: all
	signoff sim benches/timestep.toml timestep --corner tt --samples 0 -j 1 --out build/timestep

check: test layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
