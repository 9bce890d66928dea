PDK_ROOT ?= /opt/pdk

COUNTER_BUILD := build/ready_counter
COUNTER_NETLIST := $(COUNTER_BUILD)/ready_counter.v
COUNTER_JSON := $(COUNTER_BUILD)/ready_counter.json
COUNTER_SPICE := $(COUNTER_BUILD)/ready_counter.spice
COUNTER_LOGIC := $(COUNTER_BUILD)/logic
COUNTER_KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
COUNTER_GATE_MODELS := -DFUNCTIONAL -DUNIT_DELAY=\#1 \
	$(COUNTER_KIT_VERILOG)/primitives.v $(COUNTER_KIT_VERILOG)/sky130_fd_sc_hd.v

.PHONY: counter counter-test counter-logic flow

counter: $(COUNTER_SPICE)

# abc writes its scratch files under TMPDIR
$(COUNTER_NETLIST) $(COUNTER_JSON) &: rtl/ready_counter.sv scripts/synth_counter.tcl
	mkdir -p $(COUNTER_BUILD)
	COUNTER_RTL=$< COUNTER_NETLIST=$(COUNTER_NETLIST) PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp \
		yosys -q -l $(COUNTER_BUILD)/synth.log -c scripts/synth_counter.tcl

$(COUNTER_SPICE): $(COUNTER_JSON) scripts/netlist_to_spice.py
	PDK_ROOT=$(PDK_ROOT) python3 scripts/netlist_to_spice.py $< -o $@

counter-test:
	python3 -m pytest -q tests/test_netlist_to_spice.py

# both benches run on the RTL and on the synthesised netlist; each prints its count of errors
counter-logic: $(COUNTER_NETLIST)
	mkdir -p $(COUNTER_LOGIC)
	iverilog -g2012 -s tb_ready_counter -o $(COUNTER_LOGIC)/random_rtl.vvp \
		tests/logic/tb_ready_counter.sv rtl/ready_counter.sv
	iverilog -g2012 -s tb_ready_counter_reset -o $(COUNTER_LOGIC)/reset_rtl.vvp \
		tests/logic/tb_ready_counter_reset.sv rtl/ready_counter.sv
	iverilog -g2012 -s tb_ready_counter -o $(COUNTER_LOGIC)/random_gate.vvp \
		tests/logic/tb_ready_counter.sv $(COUNTER_NETLIST) $(COUNTER_GATE_MODELS)
	iverilog -g2012 -s tb_ready_counter_reset -o $(COUNTER_LOGIC)/reset_gate.vvp \
		tests/logic/tb_ready_counter_reset.sv $(COUNTER_NETLIST) $(COUNTER_GATE_MODELS)
	for run in random_rtl random_gate reset_rtl reset_gate; do \
		vvp -n $(COUNTER_LOGIC)/$$run.vvp > $(COUNTER_LOGIC)/$$run.log || exit 1; \
		grep -Eq "^(failures|unknowns) = [0-9]+$$" $(COUNTER_LOGIC)/$$run.log || { echo "$$run printed no count" >&2; exit 1; }; \
		grep -E "^(failures|unknowns) = [0-9]+$$" $(COUNTER_LOGIC)/$$run.log; \
	done

# the stock OpenROAD flow under $(FLOW_HOME), then timing at the slow and fast corners; logs in build/flow
flow:
	PDK_ROOT=$(PDK_ROOT) flow/run.sh
