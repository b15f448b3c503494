RTL := rtl/ardelt_seq.sv rtl/ardelt_decim.sv rtl/ardelt_logic.sv rtl/ardelt_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim model logic flow plots check test layout extracted layout_picture crossings timestep points clean

all: build/ardelt_cosim.vvp

build/ardelt_cosim.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)

sim: all extracted
	signoff sim signoff/ardelt.toml adc --corner tt

model: extracted
	signoff sim signoff/ardelt.toml model --corner tt

logic:
	python3 benches/logic.py --out build/logic

flow:
	python3 flow/flow.py --out build/flow

plots:
	python3 doc/plots.py

test: all
	python3 -m pytest -q tests

# The kit's PCell library writes fixed names in the temporary folder, so each build gets its own.
layout:
	mkdir -p build
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ardelt_integ1.py -rd gds=build/ardelt_integ1.gds; \
	status=$$?; rm -rf $$scratch; exit $$status
	python3 layout/rule_margins.py build/ardelt_integ1.gds ardelt_integ1

# Magic writes every finger as a transistor of its own; the benches simulate one instance a device.
extracted: layout
	signoff extract signoff/integ1.toml ardelt_integ1
	python3 layout/merge_fingers.py build/extracted/ardelt_integ1.spice build/ardelt_integ1_merged.spice

layout_picture: layout
	klayout -zz -r layout/render.py -rd gds=build/ardelt_integ1.gds -rd png=doc/integ1_layout.png

crossings: all extracted
	python3 benches/crossings.py --out build/crossings

timestep: all extracted
	signoff sim benches/timestep.toml timestep --corner tt --samples 0 -j 1 --out build/timestep

points: all extracted
	signoff sim benches/timestep.toml points --corner tt --samples 0 -j 1 --out build/points

check: test extracted
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
