# north-rail build and checks

PYTHON ?= .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/north_rail.toml
REGULATOR_BENCHES := regulation load_step loop_fast loop_slow dropout psr quiescent noise startup

export PATH := $(CURDIR)/.venv/bin:$(PATH)
space := $(subst ,, )

.PHONY: all venv tables netlists layout crossings layout-plot unit signoff test pending clean yield datasheet

# The benches simulate the drawn cells, so the default target draws them first
all: netlists layout
	signoff sim $(CONFIG) $(REGULATOR_BENCHES) --corner typical --samples 0
	cat build/signoff/north_rail.sim.$(subst $(space),+,$(REGULATOR_BENCHES))/spec/table.md

venv: .venv/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

tables: venv
	$(PYTHON) tools/tables.py --out build/tables

# The divider is generated; the committed copy must equal a fresh one
netlists: venv
	mkdir -p build/netlists
	$(PYTHON) tools/gen_divider.py build/netlists/nr_divider.spice > /dev/null
	diff -u ip/nr_divider.spice build/netlists/nr_divider.spice

layout: venv
	$(PYTHON) layout/core.py build/gds

layout-plot: layout
	$(PYTHON) layout/plot.py build/gds doc/core_layout.png

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build

# Block benches at the corner crossings, outside CI; writes doc/crossings.md
crossings: netlists layout
	$(PYTHON) tools/crossings.py --out doc/crossings.md

# Trim over 1,000 model draws a corner, from fresh block runs; writes doc/yield.md
yield: netlists layout
	rm -rf build/yield
	signoff sim $(CONFIG) model --corner typical,slow,fast --samples 0 -j 3 --out build/yield
	$(PYTHON) tools/yield.py build/yield doc/yield.md

# Datasheet curves from fresh runs at the three corners; writes doc/datasheet/
datasheet: netlists layout
	$(PYTHON) tools/datasheet_plots.py
