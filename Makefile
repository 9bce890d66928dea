PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typical test pytest signoff clean

all: typical

include rtl/Makefile.inc

# the oscillator at tt: frequency, current and start-up from the top-level bench
typical: counter
	$(SIGNOFF) sim signoff/rcosc.toml top --corner tt | tee build/typical.log
	@grep -E "freq_khz|idd_ua|settle_us" build/typical.log | head -1 | tr ',' '\n' | grep -E "freq_khz|idd_ua|settle_us"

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
