PYTHON ?= python3
BUILD := build

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
STIMULI := benches/column_stimulus.inc benches/mismatch_stimulus.inc benches/testmode_stimulus.inc benches/testmode_normal_stimulus.inc \
	benches/logic_spice_stimulus.inc benches/array_stimulus.inc \
	benches/powerdown_stimulus.inc benches/logic_modes_stimulus.inc benches/macro_stimulus.inc

.PHONY: all logic generated column test unit signoff clean

all: logic generated

# GENERATED NETLISTS AND STIMULI
# Both are committed; the unit tests check that they match their generators.
generated: spice/cf_array.sp $(STIMULI)

spice/cf_array.sp: spice/cf_array.py
	$(PYTHON) spice/cf_array.py $@

benches/array_stimulus.inc: benches/array_bench.py
	$(PYTHON) benches/array_bench.py $@

benches/%_stimulus.inc: benches/stimulus.py
	$(PYTHON) benches/stimulus.py $* $@

# LOGIC
# column_ctrl is placed and routed by the OpenROAD flow, and every view of the logic comes from the flow's final
# netlist: its SPICE subcircuit for LVS and the transistor benches, and its gate-level netlist for Icarus. Every flow
# run empties the flow's work folder, so the netlist and the layout are copied out of it.
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_PORTS := clk rst_n eval test we waddr[3:0] wdata act0 pd wl[15:0] pre_n wen din rst rstb \
	sel[3:0] selb[3:0] testb inj tdone sleep sleepb

STDCELL_VERILOG := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/column_ctrl/base
FLOW_INPUTS := rtl/column_ctrl.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh flow/*.py)

logic: $(BUILD)/logic/column_ctrl.sp $(BUILD)/logic/column_ctrl.gds $(BUILD)/logic/column_ctrl_cosim.vvp

$(BUILD)/logic/column_ctrl.v $(BUILD)/logic/column_ctrl.gds &: $(FLOW_INPUTS)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	sh flow/run.sh
	mkdir -p $(BUILD)/logic
	cp $(FLOW_RESULTS)/6_final.v $(BUILD)/logic/column_ctrl.v
	klayout -zz -r flow/label_straps.py -rd routed=$(FLOW_RESULTS)/6_final.def -rd source=$(FLOW_RESULTS)/6_final.gds \
	  -rd output=$(BUILD)/logic/column_ctrl.gds

$(BUILD)/logic/column_ctrl.sp: $(BUILD)/logic/column_ctrl.v rtl/netlist_spice.py
	$(PYTHON) rtl/netlist_spice.py $< $(STDCELL_SPICE) --ports "$(LOGIC_PORTS)" -o $@

# The gate-level netlist as the long benches run it in Icarus through d_cosim. The kit's cell Verilog draws
# "sorry: ifnone" warnings, since its timing is not used.
$(BUILD)/logic/column_ctrl_cosim.vvp: benches/column_ctrl_cosim.sv $(BUILD)/logic/column_ctrl.v
	iverilog -g2012 -s column_ctrl_cosim -o $@ benches/column_ctrl_cosim.sv $(BUILD)/logic/column_ctrl.v \
	  $(STDCELL_VERILOG) 2> $(BUILD)/logic/iverilog.log || { cat $(BUILD)/logic/iverilog.log >&2; exit 1; }

# The RTL's own bench, then the d_cosim wrapper of the gate netlist against the RTL, renamed so both can load.
.PHONY: rtl-test
rtl-test: logic
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/logic/column_ctrl_tb.vvp tests/rtl/column_ctrl_tb.sv rtl/column_ctrl.sv
	vvp -n $(BUILD)/logic/column_ctrl_tb.vvp
	sed 's/^module column_ctrl (/module column_ctrl_rtl (/' rtl/column_ctrl.sv > $(BUILD)/logic/column_ctrl_rtl.sv
	iverilog -g2012 -s cosim_wrapper_tb -o $(BUILD)/logic/cosim_wrapper_tb.vvp tests/rtl/cosim_wrapper_tb.sv \
	  benches/column_ctrl_cosim.sv $(BUILD)/logic/column_ctrl.v $(BUILD)/logic/column_ctrl_rtl.sv $(STDCELL_VERILOG) \
	  2> $(BUILD)/logic/cosim_wrapper_tb.log || { cat $(BUILD)/logic/cosim_wrapper_tb.log >&2; exit 1; }
	vvp -n $(BUILD)/logic/cosim_wrapper_tb.vvp

# LAYOUT
.PHONY: layout
all: layout
layout: $(BUILD)/gds/core.gds $(BUILD)/gds/row_array.gds $(BUILD)/gds/write_driver.gds $(BUILD)/gds/test_mux.gds \
	$(BUILD)/gds/cim_column.gds

$(BUILD)/gds/core.gds: layout/core.py layout/draw.py
$(BUILD)/gds/row_array.gds: layout/rows.py layout/draw.py
$(BUILD)/gds/write_driver.gds: layout/write_driver.py layout/draw.py
$(BUILD)/gds/test_mux.gds: layout/test_mux.py layout/draw.py
# The macro, and its LEF beside it.
$(BUILD)/gds/cim_column.gds: layout/column.py layout/draw.py $(BUILD)/gds/core.gds $(BUILD)/gds/row_array.gds \
	$(BUILD)/gds/write_driver.gds $(BUILD)/gds/test_mux.gds $(BUILD)/logic/column_ctrl.gds

# Each drawing gets a temporary folder of its own: the kit's PCell library writes its preprocessed modules under
# a fixed name in TMPDIR and removes them, so two KLayout runs started together, as in the planted faults' builds,
# take each other's files away.
$(BUILD)/gds/%.gds:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(BUILD)/gds $(BUILD)/tmp/$*
	TMPDIR=$(BUILD)/tmp/$* KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $<

# The committed pictures of the layouts; remade by hand after a layout change.
.PHONY: layout-plot
layout-plot: $(BUILD)/gds/core.gds $(BUILD)/gds/row_array.gds $(BUILD)/gds/cim_column.gds
	$(PYTHON_EXE) layout/plot.py $(BUILD)/gds/core.gds doc/core-layout.png
	$(PYTHON_EXE) layout/plot.py $(BUILD)/gds/row_array.gds doc/row-array-layout.png --width 700 --window=-0.5,-0.5,11,18.2
	$(PYTHON_EXE) layout/plot.py $(BUILD)/gds/cim_column.gds doc/macro-layout.png --width 900

# CHECKS
unit: all rtl-test
	$(PYTHON) -m pytest -q tests

column: all
	signoff sim signoff/column.toml column --corner tt

# The configurations run side by side, since the column's long transients leave cores idle near their end.
# Each log is printed whole once all have finished; a configuration that leaves no status fails.
signoff: all
	@mkdir -p $(BUILD)/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f $(BUILD)/logs/$$name.status; \
	  { signoff run $$config > $(BUILD)/logs/$$name.log 2>&1; echo $$? > $(BUILD)/logs/$$name.status; } & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== signoff run $$config"; cat $(BUILD)/logs/$$name.log; \
	  test "$$(cat $(BUILD)/logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

test: unit signoff

clean:
	rm -rf $(BUILD)

# PLACE AND ROUTE
# The stock ORFS flow on column_ctrl, run in build/flow. It prints slack and routing violations.
.PHONY: flow
flow:
	sh flow/run.sh

# DATASHEET
# The plots are drawn from the last whole sign-off run, which this target does not start.
.PHONY: datasheet
datasheet: layout-plot
	$(PYTHON) doc/plots.py $(BUILD)/signoff/column

# MODEL
# Block runs, the real-number model in Icarus and the transistor column, at the typical corner.
.PHONY: model
model: all
	signoff sim signoff/column.toml model --corner tt
