PYTHON ?= python3
SIGNOFF ?= signoff
# the python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CORE_GDS := build/layout/core.gds
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typical test pytest signoff layout layout-png crossings model-records model-records-report tc-records datasheet rc-bank rc-bank-fit bank-switches clean

all: typical

include rtl/Makefile.inc

# the oscillator at tt for a few periods: frequency, current and start-up
typical: counter layout
	$(SIGNOFF) sim signoff/rcosc.toml typical --corner tt | tee build/typical.log

test: pytest signoff

# the rc bank's netlists, one for each base variant, typed out from its trim law and fitted scale factors
rc-bank:
	$(PYTHON) scripts/rc_bank.py --variant combined -o spice/rc_bank.spice
	$(PYTHON) scripts/rc_bank.py --variant other -o spice/rc_bank_other.spice

# the rc bank's scale factors, fitted to its discharge times at tt from the bank_fit bench, and its
# netlist typed out again with them
FIT_RUNS := build/fit/runs

rc-bank-fit: counter
	@mkdir -p build/fit
	$(SIGNOFF) sim signoff/rcosc.toml bank_fit --corner tt --out $(FIT_RUNS) > build/fit/runs.log 2>&1 \
		|| { cat build/fit/runs.log; exit 1; }
	$(PYTHON) scripts/fit_rc_bank.py $(FIT_RUNS)/spec/bank_fit/tt/run.log
	$(MAKE) --no-print-directory rc-bank

# the switch bench of the rc bank, typed out from the bank's switches
bank-switches:
	$(PYTHON) scripts/bank_switches.py -o benches/bank_switches.sp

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

# the core's configuration runs beside the oscillator's, whose output is printed as it comes; the
# core's log follows it
OSCILLATOR_CONFIG := signoff/rcosc.toml
OTHER_CONFIGS := $(filter-out $(OSCILLATOR_CONFIG),$(CONFIGS))

signoff: counter layout
	@echo "== signoff/pending: what is not met yet"
	@cat signoff/pending
	@mkdir -p build/logs
	@pids=""; \
	for config in $(OTHER_CONFIGS); do \
		$(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "== $(OSCILLATOR_CONFIG)"; \
	status=0; $(SIGNOFF) run $(OSCILLATOR_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHER_CONFIGS); do \
		echo "== $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# every block's shortest bench at the crossings of the specification's ranges, outside ci
# the ota tail bench has no row, so it is run apart and only printed
CROSSINGS := ss_0c_1v6_rclow,ff_70c_1v6,ff_70c_2v0_rchigh,ss_0c_2v0

crossings: counter layout
	@mkdir -p build/crossings
	$(SIGNOFF) sim crossings/rcosc_crossings.toml ota_tail --corner $(CROSSINGS) -j 4 \
		--out build/crossings/ota_tail > build/crossings/ota_tail.log 2>&1
	$(SIGNOFF) run crossings/rcosc_crossings.toml --only spec -j 4 \
		--out build/crossings/spec > build/crossings/spec.log 2>&1; \
		status=$$?; cat build/crossings/ota_tail.log; tail -n 60 build/crossings/spec.log; exit $$status

# plots and electrical table of the datasheet, from the last sign-off runs, the currents bench and
# the model's records; the python must have matplotlib
DATASHEET_MAIN ?= build/signoff/rcosc
DATASHEET_CORE ?= build/signoff/core
DATASHEET_RECORDS ?= build/records/records.json
DATASHEET_CURRENTS := build/datasheet/currents

datasheet: counter layout
	@mkdir -p build/datasheet
	$(SIGNOFF) sim signoff/rcosc.toml currents --corner tt,ss_cold,ff_hot -j 3 \
		--out $(DATASHEET_CURRENTS) > build/datasheet/currents.log 2>&1 \
		|| { cat build/datasheet/currents.log; exit 1; }
	@head -n 3 build/datasheet/currents.log
	$(PYTHON) -m rcosc.datasheet --main $(DATASHEET_MAIN) --core $(DATASHEET_CORE) \
		--currents $(DATASHEET_CURRENTS) --records $(DATASHEET_RECORDS) --out doc/datasheet

# records on the period model, too long for ci: model, jitter and temperature runs at three corners,
# then the trim, drift and jitter records made from them
RECORD_RUNS := build/records/runs

# signoff sim judges every row at all three corners, the tt-only trim rows too, so its row lines are
# printed and its status is not the target's; rcosc.records fails on any run that is missing or garbled
model-records: counter layout
	@mkdir -p build/records
	-$(SIGNOFF) sim signoff/rcosc.toml model jitter temperature --corner tt,ss_cold,ff_hot -j 3 \
		--out $(RECORD_RUNS) > build/records/runs.log 2>&1
	@grep -E '^(row|error)' build/records/runs.log || true
	$(MAKE) --no-print-directory model-records-report
	$(MAKE) --no-print-directory tc-records

# rerun on the runs already in build/records/runs
model-records-report:
	$(PYTHON) -m rcosc.records $(RECORD_RUNS)

# records of the tc trim on both model sets and of the oscillator on the other set, too long for ci, with at
# most WORKERS ngspice runs at once; they read the model bench's runs in build/records/runs
TC_RECORDS := build/records/tc
WORKERS ?= 3

tc-records: counter layout
	$(SIGNOFF) extract signoff/rcosc.toml core
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m rcosc.tc_records $(TC_RECORDS) --model-runs $(RECORD_RUNS) --workers $(WORKERS)

clean:
	rm -rf build
