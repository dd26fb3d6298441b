PYTHON ?= python3
CORNERS := tt ss_cold ff_hot
KINDS := nfet pfet
TABLES := $(foreach k,$(KINDS),$(foreach c,$(CORNERS),build/tables/$(k)_$(c).csv))
BENCHES := ac noise p1db supply chain stab trim trim_rin40

.PHONY: all tables sizes test sim signoff ci offset results clean crossings mismatch
RUN_LABEL ?= the sign-off run of $(shell date +%F) (signoff run signoff/mitvga.toml)

all: tables sizes

tables: $(TABLES)

build/tables/%.csv: sizing/sweep.py sizing/corners.py
	$(PYTHON) sizing/sweep.py $(firstword $(subst _, ,$*)) $(patsubst $(firstword $(subst _, ,$*))_%,%,$*) --out build/tables

sizes: tables
	$(PYTHON) sizing/size.py sizing/devices.toml --tables build/tables

test: tables
	$(PYTHON) -m pytest -q tests

# every bench once at tt, on the schematic
sim:
	@for bench in $(BENCHES); do signoff sim signoff/mitvga.toml $$bench --corner tt || exit 1; done

signoff:
	signoff run signoff/mitvga.toml

ci:
	$(MAKE) test
	$(MAKE) signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# test-path offset for the trim procedure, characterised at tt
offset:
	$(PYTHON) trim/characterise.py

clean:
	rm -rf build

# datasheet tables and plots from the last sign-off run
results:
	$(PYTHON) doc/results.py --label "$(RUN_LABEL)"

# outside CI: each block's shortest bench at the crossings, and mismatch at the extreme corners
crossings:
	$(PYTHON) benches/crossings.py --out build/crossings

mismatch:
	@mkdir -p build/mismatch
	@for corner in ss_hot ff_cold; do for bench in ac trim; do \
	  signoff sim signoff/mitvga.toml $$bench --corner $$corner --samples 16 > build/mismatch/$$bench.$$corner.txt 2>&1; \
	  status=$$?; cat build/mismatch/$$bench.$$corner.txt; [ $$status -eq 0 ] || exit $$status; \
	done; done
