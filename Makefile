PYTHON ?= python3
BUILD := build/rtl
RTL := rtl/selpa_dig.sv
COSIM := $(BUILD)/selpa_dig_cosim.vvp

.PHONY: all rtl flow gates test ramp signoff layout stage1-layout merged stage1-merged crossings datasheet clean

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

# GATE LEVEL
# The stock OpenROAD flow on the logic, and its netlist as kit transistors for the pd and power
# benches. The flow starts afresh at every change of its inputs.
FLOW := build/flow
GATES := build/gates/selpa_logic_gates.spice

flow: $(FLOW)/selpa_dig.v

$(FLOW)/selpa_dig.v: $(RTL) flow/run_flow.sh flow/config.mk flow/selpa_dig.sdc flow/make_tracks.tcl flow/fastroute.tcl
	flow/run_flow.sh $(FLOW)

gates: $(GATES)

$(GATES): $(FLOW)/selpa_dig.v flow/gates_spice.py
	$(PYTHON) flow/gates_spice.py --netlist $(FLOW)/selpa_dig.v --spef $(FLOW)/selpa_dig.spef --out $@

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# CONVERTER
ramp: rtl merged
	signoff sim signoff/selpa.toml ramp --corner tt
	@echo "codes of samples 0 to 127:"
	@tr '\n' ' ' < build/signoff/selpa.sim.ramp/spec/ramp/tt/ramp_codes.txt; echo

signoff: rtl merged
	signoff run signoff/selpa.toml
	signoff run signoff/stage1.toml

# CROSSINGS
# The shortest bench of each block, once, at the crossings beyond the three corners: fast and
# hot at low supply, slow and hot, slow and cold with fast passives, fast at high supply with
# slow passives. The configuration lives under build/, so CI and the lock check never read it.
CROSSINGS := ff_lowv_hot ss_hot ss_cold_fastp ff_slowp
CROSSING_BENCHES := bootsw clkgen opamp_ac mdac1 cmp_offset pd

build/crossings.toml: signoff/selpa.toml | $(BUILD)
	printf '%s\n' 'include = "signoff/selpa.toml"' 'name = "selpa-crossings"' \
	  '[[corner]]' 'name = "ff_lowv_hot"' 'process = "ff"' 'vdd = 1.08' 'temp = 85' 'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' \
	  '[[corner]]' 'name = "ss_hot"' 'process = "ss"' 'vdd = 1.08' 'temp = 85' 'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' \
	  '[[corner]]' 'name = "ss_cold_fastp"' 'process = "ss"' 'vdd = 1.08' 'temp = -40' 'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' \
	  '[[corner]]' 'name = "ff_slowp"' 'process = "ff"' 'vdd = 1.32' 'temp = 85' 'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' > $@
	signoff validate $@

CROSSING_RUNS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(b)-$(c).log))

# One signoff sim a run, so `make -j N crossings` spreads them over N cores. A run that fails
# leaves its log and is reported, not hidden.
crossings: rtl merged build/crossings.toml $(CROSSING_RUNS)
	grep -h -e "^[a-z_0-9]* [a-z_0-9]*:" -e "^crossings:" $(CROSSING_RUNS)

build/crossings/%.log: build/crossings.toml
	mkdir -p build/crossings
	signoff sim build/crossings.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) --samples 0 \
	  --out build/crossings/$* > $@ 2>&1 || echo "crossings: $* failed" >> $@

# LAYOUT
# Stage 1 from the kit's PCells, into build/layout. KLayout's Python module must be importable.
# Each stage has targets of its own, so a fault planted in one redraws nothing else.
STAGE1_DRAWN := selpa_ota selpa_sccmfb selpa_mdac1
STAGE1_CELLS := selpa_sccmfb selpa_ota selpa_bootsw selpa_subdac selpa_mdac1
STAGE1_GDS := $(STAGE1_CELLS:%=build/layout/%.gds)
STAGE1_MERGED := $(STAGE1_DRAWN:%=build/merged/%.spice)
STAGE1_MAGIC := build/stage1_magic.toml

layout: stage1-layout

stage1-layout: $(STAGE1_GDS)

$(STAGE1_GDS) &: layout/stage1.py $(STAGE1_CELLS:%=spice/%.spice)
	$${PYTHON_EXE:-python3} layout/stage1.py

# MERGED NETLISTS
# Magic's extraction of each drawn cell with the fingers of every device merged, which is what
# the configurations sign off on. signoff extract hands back the netlist of a cell's extracted
# key, so the extraction runs from a configuration of its own with no such key. Its cells and
# schematics follow signoff/stage1.toml.
merged: stage1-merged

stage1-merged: $(STAGE1_MERGED)

$(STAGE1_MAGIC): Makefile
	mkdir -p $(@D)
	printf '%s\n' 'kind = "analog"' 'kit = "ihp-sg13g2"' 'name = "selpa-stage1-magic"' \
	  '[library]' 'cells = ["selpa_ota", "selpa_sccmfb", "selpa_mdac1"]' \
	  'schematic = "spice/{cell}.spice"' 'layout = "build/layout/{cell}.gds"' \
	  '[[cell]]' 'name = "selpa_mdac1"' \
	  'schematic = ["spice/selpa_mdac1.spice", "spice/selpa_bootsw.spice", "spice/selpa_subdac.spice"]' > $@
	signoff validate $@

# A failed extraction leaves no merged netlist behind, so that nothing simulates the old one.
# Magic's netlist is kept beside it, because signoff extract on a configuration with the
# extracted keys writes the merged one into build/extracted.
$(STAGE1_MERGED): build/merged/%.spice: build/layout/%.gds $(STAGE1_MAGIC) layout/merge.py
	rm -f $@ build/merged/magic/$*.spice
	signoff extract $(STAGE1_MAGIC) $*
	mkdir -p build/merged/magic
	cp -p build/extracted/$*.spice build/merged/magic/$*.spice
	$(PYTHON) layout/merge.py build/merged/magic/$*.spice --layout $< --out $@

# DATASHEET
# The figures of doc/datasheet.md, from the folder of a finished `signoff run signoff/selpa.toml`.
# PLOTS_RUN names that run in every caption, e.g. PLOTS_RUN="CI run of 7aa31bd on 2026-12-23",
# and PLOTS_OPTIONS=--model adds the model's ramp codes.
PLOTS_FROM ?= build/signoff/selpa
PLOTS_RUN ?=
PLOTS_OPTIONS ?=

datasheet:
	@test -n "$(PLOTS_RUN)" || { echo 'datasheet: set PLOTS_RUN to the run of $(PLOTS_FROM), e.g. PLOTS_RUN="CI run of 7aa31bd on 2026-12-23"'; exit 1; }
	$(PYTHON) doc/plots.py $(PLOTS_FROM) --run "$(PLOTS_RUN)" $(PLOTS_OPTIONS)

clean:
	rm -rf build
