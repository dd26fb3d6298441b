PYTHON ?= python3
CORNERS := tt ss_cold ff_hot
KINDS := nfet pfet
TABLES := $(foreach k,$(KINDS),$(foreach c,$(CORNERS),build/tables/$(k)_$(c).csv))
BENCHES := ac noise noise_pad p1db supply chain stab trim trim_rin40 model

.PHONY: all tables sizes layout cosim layout-png model model-records test sim signoff ci offset results clean mismatch logic flow flow-png
JOBS ?= $(shell nproc)
RUN_LABEL ?= the sign-off run of $(shell date +%F) (signoff run signoff/mitvga.toml)

all: tables sizes layout model

# the drawn core, its extraction by signoff, and the extraction with its fingers folded
layout: build/extracted/core_folded.spice

build/gds/core.gds: layout/core.py cells/in_stage.spice cells/isb.spice
	$(PYTHON) layout/core.py --out $@

build/extracted/core.spice: build/gds/core.gds cells/core.spice
	signoff extract signoff/core.toml core

build/extracted/core_folded.spice: build/extracted/core.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< --out $@

# the register block compiled for the chain bench's d_cosim instance
cosim: build/cosim/ctrl_cosim

build/cosim/ctrl_cosim: benches/ctrl_cosim.sv rtl/mitvga_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s ctrl_cosim -o $@ $^

# Verilog-A model for ngspice's pre_osdi (the model bench compiles its own copy into its run folder)
model: build/model/mitvga.osdi

build/model/mitvga.osdi: model/mitvga.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# layout picture for the datasheet
layout-png: build/gds/core.gds
	$(PYTHON_EXE) layout/png.py $< doc/core_layout.png

tables: $(TABLES)

build/tables/%.csv: sizing/sweep.py sizing/corners.py
	$(PYTHON) sizing/sweep.py $(firstword $(subst _, ,$*)) $(patsubst $(firstword $(subst _, ,$*))_%,%,$*) --out build/tables

sizes: tables
	$(PYTHON) sizing/size.py sizing/devices.toml --tables build/tables

test: tables
	$(PYTHON) -m pytest -q tests

# control logic: the Icarus testbench with its reset test, and the OpenROAD flow
logic:
	$(PYTHON) benches/logic/run_logic.py --out build/logic

flow:
	$(PYTHON) flow/run_flow.py --out build/flow

# routed picture for the docs
flow-png:
	$(PYTHON) flow/run_flow.py --out build/flow --png doc/ctrl_routed.png

# every bench once at tt, on the extracted core
sim: layout cosim
	@for bench in $(BENCHES); do signoff sim signoff/mitvga.toml $$bench --corner tt || exit 1; done

signoff: layout cosim
	signoff run signoff/mitvga.toml
	signoff run signoff/core.toml
	signoff run signoff/crossings.toml

ci:
	$(MAKE) layout
	$(MAKE) model
	$(MAKE) test
	$(MAKE) signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# test-path offset for the trim procedure, characterised at tt
offset: layout
	$(PYTHON) trim/characterise.py

clean:
	rm -rf build

# datasheet tables and plots from the last sign-off run
MISMATCH_LABEL ?= make mismatch of $(shell date -r build/mismatch +%F 2>/dev/null)
results:
	$(PYTHON) doc/results.py --label "$(RUN_LABEL)" \
	  $(if $(wildcard build/mismatch/trim.*),--mismatch build/mismatch --mismatch-label "$(MISMATCH_LABEL)")

# outside CI: gain against input power and frequency from the model fitted at tt
model-records: layout model
	$(PYTHON) model/records.py

# outside CI: mismatch at the extreme corners
mismatch: layout
	@mkdir -p build/mismatch
	@for corner in ss_cold ff_hot ss_hot ff_cold; do for bench in ac trim; do \
	  signoff sim signoff/mitvga.toml $$bench --corner $$corner --samples 16 -j $(JOBS) > build/mismatch/$$bench.$$corner.txt 2>&1; \
	  status=$$?; cat build/mismatch/$$bench.$$corner.txt; [ $$status -eq 0 ] || exit $$status; \
	  rm -rf build/mismatch/$$bench.$$corner; mkdir -p build/mismatch/$$bench.$$corner; \
	  for run in build/signoff/mitvga.sim.$$bench/spec/$$bench/$${corner}_sample_*; do \
	    { cat $$run/run.log 2>/dev/null; cat $$run/command.log 2>/dev/null; true; } > build/mismatch/$$bench.$$corner/sample_$${run##*_}.log; \
	  done; \
	done; done
