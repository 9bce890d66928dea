PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typical test pytest signoff clean

all: typical

include rtl/Makefile.inc

# the oscillator at tt for a few periods: frequency, current and start-up
typical: counter
	$(SIGNOFF) sim signoff/rcosc.toml typical --corner tt | tee build/typical.log

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: counter
	@for config in $(CONFIGS); do \
		echo "== $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
