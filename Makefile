# Doolga build and checks

PYTHON ?= python3
LAYOUT_PYTHON ?= build/venv/bin/python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= 8
ROUTED_LOGIC := build/flow/results/ihp-sg13g2/doolga_ctrl/base/6_final.v
ROUTED_SPEF := build/flow/results/ihp-sg13g2/doolga_ctrl/base/6_final.spef
LOGIC_PINS := clk rst_n pd gain[7:0] g_core[7:0] pd_core pre_core ready
TYPICAL_BENCHES := function gain gain_step model settling power pd wakeup noise stability startup

.PHONY: all check layout logic signoff test typical linearity crossings gmid clean

all: check

# drawn views, full sign-off of every configuration, then the project's own tests
check: signoff test

# array GDS from the kit's PCells and the gdstk scripts
# The kit's PCell library writes and deletes a fixed file name under the temporary
# folder as it loads, so two builds at once (the planted faults) each take their own.
layout:
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r layout/pcells.py; status=$$?; rm -rf $$tmp; exit $$status
	$(LAYOUT_PYTHON) layout/fine_array.py
	$(LAYOUT_PYTHON) layout/coarse_array.py

# control logic through the kit's stock flow, then its routed cells and wire loads as SPICE
logic:
	$(PYTHON) flow/flow.py --work build/flow
	$(PYTHON) scripts/logic_netlist.py $(ROUTED_LOGIC) --spef $(ROUTED_SPEF) --pins "$(LOGIC_PINS)" --out build/logic/doolga_ctrl.spice

signoff: layout logic
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

# whole circuit at the typical corner, every bench at once
typical: layout logic
	$(SIGNOFF) sim signoff/doolga.toml $(TYPICAL_BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/typical
	@cat build/typical/spec/table.md

# model gain, step and DNL at every code and corner, outside CI
linearity: layout
	$(SIGNOFF) sim signoff/doolga.toml dnl --corner tt,ss_hot,ss_cold,ff_hot --samples 0 -j 4 --out build/linearity
	$(PYTHON) scripts/linearity.py build/linearity --out doc/linearity.md

# each block's shortest bench at the crossing corners, outside CI
crossings: layout
	$(PYTHON) scripts/crossings.py --out doc/crossings.md

# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from the kit's models
gmid:
	$(PYTHON) scripts/gmid_table.py --out doc/gmid

clean:
	rm -rf build
