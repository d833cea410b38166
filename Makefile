# Yerlin build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
IVERILOG ?= iverilog
CONFIG := signoff/yerlin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= system
SAMPLES ?= 0

# Plot with matplotlib from a virtual environment of its own, because CI needs no plots
PLOT_PYTHON := build/plotenv/bin/python

LEAVES := $(filter-out circuits/yerlin.sp,$(wildcard circuits/*.sp))
RTL := rtl/trim_search.sv rtl/trim_search_cosim.sv

.PHONY: all build layout layout-image flow test pytest signoff sim pending plots drain-attempts crossed model-records clean

# Show the system testbench's rows at tt; rows still open make signoff sim exit 1, which is not a build error
all: build
	-signoff sim $(CONFIG) system --corner tt --samples 0

build: build/python.stamp build/rtl/trim_search_cosim build/stress/yerlin.save build/layout/core.gds build/layout/core_extracted.spice

build/python.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

build/rtl/trim_search_cosim: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL)

build/stress/yerlin.save: circuits/yerlin.sp $(LEAVES) measure/benches.py measure/netlist.py measure/saves.py
	$(PYTHON) -m measure.benches saves --output $@ $(LEAVES) circuits/yerlin.sp

# Draw the core with the kit's PCells
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/core.py $@

# Extract the core with its fingers merged, which the core testbench simulates
build/layout/core_extracted.spice: build/layout/core.gds layout/extract.py measure/netlist.py circuits/core.sp
	$(PYTHON_EXE) -m layout.extract $< circuits/core.sp $@

# Redraw the picture of the core in the documents
layout-image: build/layout/core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/snapshot.py $< doc/img/core_layout.png

# Take the trim search through the stock flow and time it, as the flow testbench does; its reports land in build/flow
flow:
	$(PYTHON) -m measure.flow build/flow

# Run each block's shortest testbench at the crossed corners, outside CI
CROSSED := ss_high_supply,ff_low_supply_hot,ss_fast_passives,ff_slow_passives
crossed: build
	-signoff sim benches/crossed/core.toml core --corner $(CROSSED) --out build/signoff/crossed_core
	-signoff sim benches/crossed/blocks.toml path detector shifter --corner $(CROSSED) --out build/signoff/crossed_blocks

# Run the model records over supply, temperature, code and a long EN and MODE sequence, outside CI
RECORDS := vddh_2v28,vddh_2v34,vddh_2v40,vddh_2v46,vddh_2v52,cold_2v40,hot_2v40
model-records: build $(PLOT_PYTHON)
	signoff sim benches/records/model.toml model --corner $(RECORDS) --out build/records/supply
	$(PLOT_PYTHON) -m model.records --supply build/records/supply --out build/records

pytest:
	$(PYTHON) -m pytest -q tests

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

signoff: build
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

$(PLOT_PYTHON):
	$(PYTHON) -m venv --system-site-packages build/plotenv
	build/plotenv/bin/pip install -q matplotlib

plots: build $(PLOT_PYTHON)
	-YERLIN_KEEP_RAW=1 signoff sim $(CONFIG) system --corner tt --samples 0 --out build/signoff/plots
	$(PLOT_PYTHON) scripts/plot_system.py build/signoff/plots/spec/system/tt/system.raw --output doc/img

# Run the drain-stress attempts on the core's schematic, outside CI
drain-attempts: build
	$(PYTHON) -m measure.attempts --out build/signoff/drain_attempts

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: build pytest signoff pending

clean:
	rm -rf build
