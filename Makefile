PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/angis.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

.PHONY: all deps demo check test signoff nodesets review crossings layout layout-png clean

all: build/angis_ctrl.spice layout

build/angis_ctrl.v: rtl/angis_ctrl.sv rtl/synth_ctrl.tcl
	mkdir -p build
	yosys -q -l build/synth_ctrl.log -c rtl/synth_ctrl.tcl

build/angis_ctrl.spice: build/angis_ctrl.v scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $@

# magic leaves the rppd EXTBlock out of its GDS, so extblock.py adds it
layout: build/layout/angis_tia.gds

build/layout/angis_tia.gds: layout/angis_tia.tcl layout/extblock.py
	mkdir -p build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/angis_tia.tcl < /dev/null > build/layout_magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

layout-png: build/layout/angis_tia.gds
	$(PYTHON_EXE) layout/layout_png.py $< doc/angis_tia_layout.png

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

demo: deps all
	$(SIGNOFF) sim $(CONFIG) function --corner tt

test:
	$(PYTHON) -m pytest -p no:cacheprovider -q tests

# every configuration runs, and any that fails fails the target
signoff: all
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

nodesets:
	$(PYTHON) scripts/nodesets.py
	$(PYTHON) scripts/block_nodesets.py

# runs too long for CI; each writes its results, failures too, into doc/
review: all
	$(PYTHON) scripts/review.py review

crossings: all
	$(PYTHON) scripts/review.py crossings

check: deps all test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
