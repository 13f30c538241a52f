PYTHON ?= python3
LOGIC_DIR := build/logic
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_HD_VERILOG := $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v
KIT_HD_SPICE := $(KIT_HD)/spice/sky130_fd_sc_hd.spice
ICARUS := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 $(addprefix -l ,$(KIT_HD_VERILOG))
LOGIC_SMOKE := $(LOGIC_DIR)/smoke
ROOT_PATHS := sed -e 's|$$ROOT|$(CURDIR)|g' -e 's|$$PDK_ROOT|$(PDK_ROOT)|g'

.PHONY: logic logic-test logic-smoke logic-bench logic-flow

# LOGIC
logic: $(LOGIC_DIR)/sar_logic.vvp $(LOGIC_DIR)/sar_logic_gates.v $(LOGIC_DIR)/sar_logic_gates.spice

$(LOGIC_DIR)/sar_logic.vvp: syn/sar_logic_cosim.sv rtl/sar_logic.sv
	@mkdir -p $(@D)
	$(ICARUS) -s sar_logic_cosim -o $@ $^

$(LOGIC_DIR)/sar_logic_gates.v $(LOGIC_DIR)/sar_logic_gates.json &: rtl/sar_logic.sv syn/sar_logic.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp LOGIC_OUT=$(LOGIC_DIR) yosys -q -l $(LOGIC_DIR)/yosys.log -c syn/sar_logic.tcl

$(LOGIC_DIR)/sar_logic_gates.spice: $(LOGIC_DIR)/sar_logic_gates.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py --top sar_logic --subckt sar_logic_gates $< $(KIT_HD_SPICE) $@

# ICARUS TESTS
# The same bench runs on the RTL and on the mapped netlist with the kit's cell models.
logic-test: $(LOGIC_DIR)/sar_logic_tb.log $(LOGIC_DIR)/sar_logic_gates_tb.log

$(LOGIC_DIR)/sar_logic_tb.log: tests/cases/sar_logic_tb.sv rtl/sar_logic.sv
	@mkdir -p $(@D)
	$(ICARUS) -s sar_logic_tb -o $(LOGIC_DIR)/sar_logic_tb.vvp $^
	vvp -n $(LOGIC_DIR)/sar_logic_tb.vvp > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@; grep PASS $@

$(LOGIC_DIR)/sar_logic_gates_tb.log: tests/cases/sar_logic_tb.sv $(LOGIC_DIR)/sar_logic_gates.v
	$(ICARUS) -s sar_logic_tb -o $(LOGIC_DIR)/sar_logic_gates_tb.vvp $^
	vvp -n $(LOGIC_DIR)/sar_logic_gates_tb.vvp > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@; grep PASS $@

# NGSPICE SMOKE RUNS
# The decks and adc.spice get the project and kit paths filled in, as signoff does for $ROOT.
logic-smoke: $(LOGIC_SMOKE)/logic_smoke.log $(LOGIC_SMOKE)/logic_gates_smoke.log

# Settings as signoff starts ngspice, one thread and HSPICE compatibility for the kit's models.
$(LOGIC_SMOKE)/.spiceinit:
	@mkdir -p $(@D)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set ngbehavior=hsa' > $@

$(LOGIC_SMOKE)/adc.spice: spice/adc.spice
	@mkdir -p $(@D)
	$(ROOT_PATHS) $< > $@

$(LOGIC_SMOKE)/%.sp: tests/cases/%.sp
	@mkdir -p $(@D)
	$(ROOT_PATHS) $< > $@

$(LOGIC_SMOKE)/logic_smoke.log: $(LOGIC_SMOKE)/logic_smoke.sp $(LOGIC_SMOKE)/.spiceinit $(LOGIC_SMOKE)/adc.spice tests/cases/adc_analog_standin.spice tests/cases/logic_smoke_checks.inc logic
	cd $(@D) && /usr/bin/time -f 'wall_seconds = %e' ngspice -b $(<F) > $(@F).part 2>&1 || { cat $(@F).part; exit 1; }
	@mv $@.part $@; grep -E '^(code|track|ready|strobe|sample|smoke|wall)' $@; grep -q '^smoke_errors = 0$$' $@

$(LOGIC_SMOKE)/logic_gates_smoke.log: $(LOGIC_SMOKE)/logic_gates_smoke.sp $(LOGIC_SMOKE)/.spiceinit spice/adc_gates.spice tests/cases/adc_analog_standin.spice tests/cases/logic_smoke_checks.inc logic
	cd $(@D) && /usr/bin/time -f 'wall_seconds = %e' ngspice -b $(<F) > $(@F).part 2>&1 || { cat $(@F).part; exit 1; }
	@mv $@.part $@; grep -E '^(code|track|ready|strobe|sample|smoke|wall)' $@; grep -q '^smoke_errors = 0$$' $@

# BENCH AND FLOW
# The commands of the logic_bench and logic_flow benches, run into build/logic_bench and build/logic_flow.
logic-bench:
	$(PYTHON) benches/logic_bench.py

logic-flow:
	$(PYTHON) syn/logic_flow.py
