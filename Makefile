PYTHON ?= python3
SIGNOFF ?= signoff
# the python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CORE_GDS := build/layout/core.gds
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typical test pytest signoff layout layout-png clean

all: typical

include rtl/Makefile.inc

# the oscillator at tt for a few periods: frequency, current and start-up
typical: counter layout
	$(SIGNOFF) sim signoff/rcosc.toml typical --corner tt | tee build/typical.log

test: pytest signoff

# the comparator core, drawn from its schematic
layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py $(wildcard spice/*.spice)
	$(LAYOUT_PYTHON) layout/core.py

# picture of the drawn core for the documents
layout-png: doc/layout/core.png

doc/layout/core.png: $(CORE_GDS) layout/png.py
	$(LAYOUT_PYTHON) layout/png.py $(CORE_GDS) $@

pytest:
	$(PYTHON) -m pytest -q tests

signoff: counter layout
	@for config in $(CONFIGS); do \
		echo "== $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
