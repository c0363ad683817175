PYTHON ?= python3
BUILD := build/rtl
RTL := rtl/selpa_dig.sv
COSIM := $(BUILD)/selpa_dig_cosim.vvp

.PHONY: all rtl test ramp signoff layout clean

all: rtl

# RTL
# The co-simulation image is what the converter decks load through d_cosim.
rtl: $(COSIM) $(BUILD)/selpa_dig.json

$(COSIM): rtl/selpa_dig_cosim.sv $(RTL) | $(BUILD)
	iverilog -g2012 -Wall -o $@ rtl/selpa_dig_cosim.sv $(RTL)

# Synthesis check: the logic must map to gates before it reaches the flow.
$(BUILD)/selpa_dig.json: $(RTL) | $(BUILD)
	yosys -q -p "read_slang $(RTL); synth -top selpa_dig; check -assert; write_json $@"

$(BUILD):
	mkdir -p $@

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# CONVERTER
ramp: rtl
	signoff sim signoff/selpa.toml ramp --corner tt
	@echo "codes of samples 0 to 127:"
	@tr '\n' ' ' < build/signoff/selpa.sim.ramp/spec/ramp/tt/ramp_codes.txt; echo

signoff: rtl
	signoff run signoff/selpa.toml

# LAYOUT
# Stage 1 from the kit's PCells, into build/layout. KLayout's Python module must be importable.
layout:
	$${PYTHON_EXE:-python3} layout/stage1.py

clean:
	rm -rf build
