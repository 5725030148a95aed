# Doolga build and checks

PYTHON ?= python3
LAYOUT_PYTHON ?= build/venv/bin/python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= 8
TYPICAL_BENCHES := function gain gain_step code_change settling power pd wakeup noise stability startup

.PHONY: all check layout signoff test typical crossings gmid clean

all: check

# drawn views, full sign-off of every configuration, then the project's own tests
check: signoff test

# fine array GDS from the kit's PCells and the gdstk script
layout:
	klayout -zz -r layout/pcells.py
	$(LAYOUT_PYTHON) layout/fine_array.py

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

# whole circuit at the typical corner, every bench at once
typical: layout
	$(SIGNOFF) sim signoff/doolga.toml $(TYPICAL_BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/typical
	@cat build/typical/spec/table.md

# each block's shortest bench at the crossing corners, outside CI
crossings: layout
	$(PYTHON) scripts/crossings.py --out doc/crossings.md

# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from the kit's models
gmid:
	$(PYTHON) scripts/gmid_table.py --out doc/gmid

clean:
	rm -rf build
