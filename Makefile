PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/angis.toml
export TMPDIR := /tmp

.PHONY: all deps demo check test signoff nodesets clean

all: build/angis_ctrl.spice

build/angis_ctrl.v: rtl/angis_ctrl.sv rtl/synth_ctrl.tcl
	mkdir -p build
	yosys -q -l build/synth_ctrl.log -c rtl/synth_ctrl.tcl

build/angis_ctrl.spice: build/angis_ctrl.v scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $@

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

demo: deps all
	$(SIGNOFF) sim $(CONFIG) function --corner tt

test:
	$(PYTHON) -m pytest -p no:cacheprovider -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

nodesets:
	$(PYTHON) scripts/nodesets.py

check: deps all test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
