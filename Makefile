ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
IVERILOG := iverilog -g2012
BUILD := build

KIT_CELLS := $(BUILD)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v

PYTHON ?= python3
PYTHON_EXE ?= python3
GENERATED := levels/array.sp levels/array_slice.sp levels/macro.sp levels/macro_cells.sp benches/macro.sp benches/read.sp benches/sleep.sp \
             benches/sense.sp benches/reset.sp

.PHONY: all cosim generated check-generated test-model test-rtl test-measures flow controller-netlist reset-test controller-leakage signoff test \
        macro-typical fit blocks crossings offset-300 trims tolerance header-quarter clean layout layout-picture signoff-column rules \
        sleep-temperature sleep-cycles tolerance-sleep tolerance-sense plots plot-sleep model model-trend model-parameters logic-bench logic print-controller-sources

all: cosim generated

cosim: $(BUILD)/controller_cosim.vvp

generated: $(GENERATED)

levels/array.sp: levels/array.tcl
	tclsh $< > $@

levels/array_slice.sp: levels/array.tcl
	tclsh $< slice > $@

levels/macro.sp: levels/macro.tcl
	tclsh $< > $@

levels/macro_cells.sp: levels/macro.tcl
	tclsh $< cells > $@

benches/macro.sp: benches/macro.tcl
	tclsh $< macro > $@

benches/read.sp: benches/macro.tcl
	tclsh $< read > $@

benches/sleep.sp: benches/macro.tcl
	tclsh $< sleep > $@

benches/sense.sp: benches/macro.tcl
	tclsh $< sense > $@

benches/reset.sp: benches/macro.tcl
	tclsh $< reset > $@

# the committed netlists and decks must be what their scripts type out
check-generated: | $(BUILD)
	tclsh levels/array.tcl > $(BUILD)/array.sp && cmp $(BUILD)/array.sp levels/array.sp
	tclsh levels/array.tcl slice > $(BUILD)/array_slice.sp && cmp $(BUILD)/array_slice.sp levels/array_slice.sp
	tclsh levels/macro.tcl > $(BUILD)/macro.sp && cmp $(BUILD)/macro.sp levels/macro.sp
	tclsh levels/macro.tcl cells > $(BUILD)/macro_cells.sp && cmp $(BUILD)/macro_cells.sp levels/macro_cells.sp
	tclsh benches/macro.tcl macro > $(BUILD)/macro_bench.sp && cmp $(BUILD)/macro_bench.sp benches/macro.sp
	tclsh benches/macro.tcl read > $(BUILD)/read_bench.sp && cmp $(BUILD)/read_bench.sp benches/read.sp
	tclsh benches/macro.tcl sleep > $(BUILD)/sleep_bench.sp && cmp $(BUILD)/sleep_bench.sp benches/sleep.sp
	tclsh benches/macro.tcl sense > $(BUILD)/sense_bench.sp && cmp $(BUILD)/sense_bench.sp benches/sense.sp
	tclsh benches/macro.tcl reset > $(BUILD)/reset_bench.sp && cmp $(BUILD)/reset_bench.sp benches/reset.sp

test-model:
	$(PYTHON) -m pytest -q tests

fit:
	$(PYTHON) model/offset_kcl.py fit

# only a last line of SIGNOFF PASS is a sign-off; OPEN means every failure is on signoff/pending
signoff: cosim flow controller-netlist layout
	@echo "pending items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$' | sed 's/^/  /'
	signoff run signoff/dahsen.toml | tee $(BUILD)/signoff.log
	@tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: check-generated test-model test-rtl test-measures rules signoff signoff-column

macro-typical: cosim
	signoff sim signoff/dahsen.toml macro --corner typical

test-rtl: $(BUILD)/controller_tb.vvp
	vvp -N $<

# the testbenches' measurements on signals with known answers
test-measures: | $(BUILD)
	tclsh tests/measures.tcl $(BUILD)/measures

$(BUILD):
	mkdir -p $@

# the controller through the stock flow, at 2 threads, into build/flow
flow:
	tclsh flow/controller.tcl

# the flow's final netlist as kit cells at transistor level, on vdd and vddp, and a copy with a
# sense source on each cell of vdd
controller-netlist: $(BUILD)/flow/controller.sp

$(BUILD)/flow/controller.sp: flow/netlist.tcl $(BUILD)/flow/results/ihp-sg13g2/controller/base/6_final.v
	tclsh flow/netlist.tcl

$(BUILD)/flow/controller_cells.sp: $(BUILD)/flow/controller.sp
	tclsh flow/netlist.tcl

# icarus can't take an edge-sensitive ifnone path, so each is dropped with its path line;
# the cells' delays are zero either way
$(BUILD)/sg13g2_stdcell.v: $(CELL_VERILOG)/sg13g2_stdcell.v | $(BUILD)
	{ echo '`timescale 1ns/10ps'; sed '/^[[:space:]]*ifnone/,+1d' $<; } > $@

$(BUILD)/controller_cosim.vvp: rtl/controller_cosim.sv rtl/controller.sv $(KIT_CELLS)
	$(IVERILOG) -s controller_cosim -o $@ $^

$(BUILD)/controller_tb.vvp: tests/controller_tb.sv rtl/controller.sv $(KIT_CELLS)
	$(IVERILOG) -s controller_tb -o $@ $^

# outputs left unknown by reset, on the rtl and on the flow's netlist
FLOW_NETLIST := $(BUILD)/flow/results/ihp-sg13g2/controller/base/6_final.v

reset-test: $(BUILD)/reset_rtl.vvp $(BUILD)/reset_netlist.vvp
	@vvp -N $(BUILD)/reset_rtl.vvp > $(BUILD)/reset_rtl.log
	@vvp -N $(BUILD)/reset_netlist.vvp > $(BUILD)/reset_netlist.log
	@rtl=$$(sed -n 's/^unknown_outputs //p' $(BUILD)/reset_rtl.log); \
	netlist=$$(sed -n 's/^unknown_outputs //p' $(BUILD)/reset_netlist.log); \
	if [ -z "$$rtl" ] || [ -z "$$netlist" ]; then echo "the reset test did not complete"; exit 1; fi; \
	echo "unknown_outputs $$(( rtl + netlist ))"

# the logic bench of the sign-off: the bench around the model and the reset test, as figures
logic: $(BUILD)/logic_tb.vvp $(BUILD)/reset_rtl.vvp $(BUILD)/reset_netlist.vvp
	@vvp -N $(BUILD)/logic_tb.vvp > $(BUILD)/logic_bench.log
	@grep -E '^(checks|failures) = [0-9]+$$' $(BUILD)/logic_bench.log | tail -n 2
	@grep -q '^failures = ' $(BUILD)/logic_bench.log || { echo "the logic bench did not complete"; exit 1; }
	@$(MAKE) -s reset-test | sed 's/^unknown_outputs /unknown_outputs = /'

$(BUILD)/reset_rtl.vvp: tests/reset_tb.sv rtl/controller.sv $(KIT_CELLS)
	$(IVERILOG) -s reset_tb -o $@ $^

$(BUILD)/reset_netlist.vvp: tests/reset_tb.sv $(FLOW_NETLIST) $(KIT_CELLS)
	$(IVERILOG) -s reset_tb -o $@ $^

# build/ also holds the signoff runs, so only this file's outputs are removed
clean:
	rm -f $(BUILD)/sg13g2_stdcell.v $(BUILD)/controller_cosim.vvp $(BUILD)/controller_tb.vvp
	rm -f $(BUILD)/reset_rtl.vvp $(BUILD)/reset_netlist.vvp $(BUILD)/reset_rtl.log $(BUILD)/reset_netlist.log
	rm -f $(BUILD)/array.sp $(BUILD)/array_slice.sp $(BUILD)/macro.sp $(BUILD)/macro_cells.sp $(BUILD)/macro_bench.sp $(BUILD)/read_bench.sp
	rm -f $(BUILD)/sleep_bench.sp $(BUILD)/sense_bench.sp $(BUILD)/reset_bench.sp $(BUILD)/signoff.log $(BUILD)/logic_tb.vvp $(BUILD)/logic_bench.log

# block testbenches outside the sign-off run, one folder each under build/blocks
BLOCKS := benches/blocks.toml
BLOCK_BENCHES := cells_smoke decoder_chain header_release bitcell_leakage cosim_smoke clock_gate rest_leakage
CORNERS := typical,slow_cold,fast_hot,sf_cold,fs_hot
CROSSINGS := slow_cold_high,fast_hot_low,slow_fast_passives,fast_slow_passives
JOBS ?= 2

blocks: cosim
	for bench in $(BLOCK_BENCHES); do \
	    signoff sim $(BLOCKS) $$bench --corner $(CORNERS) -j $(JOBS) --out $(BUILD)/blocks/$$bench || exit 1; \
	done

# the controller netlist asleep with clk running, beside a lone lgcp_1 and the new gate, at fast_hot,
# with the current of each of its cells on vdd
controller-leakage: controller-netlist $(BUILD)/flow/controller_cells.sp
	signoff sim $(BLOCKS) controller_leakage --corner fast_hot -j 1 --out $(BUILD)/blocks/controller_leakage

# each block's shortest testbench at the crossings of the specification's ranges
CROSSING_BENCHES := cells_smoke decoder_chain header_release bitcell_leakage

crossings: cosim
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(BLOCKS) $$bench --corner $(CROSSINGS) -j $(JOBS) --out $(BUILD)/crossings/$$bench || exit 1; \
	done

# the scatter of the 30-sample offset figure, from 300 samples (about 100 CPU minutes)
offset-300:
	signoff sim signoff/dahsen.toml offset --samples 300 --corner typical,slow_cold -j $(JOBS) --out $(BUILD)/offset_300

# split and access at every trim code and corner, at each corner's own temperature
# one folder a corner, so that corners can run side by side
TRIM_CORNERS := typical slow_cold slow_hot fast_hot sf_cold fs_hot

trims: cosim layout
	for corner in $(TRIM_CORNERS); do \
	    signoff sim benches/trims.toml read --at trim=0,1,2,3 --corner $$corner -j $(JOBS) --out $(BUILD)/trims/$$corner || exit 1; \
	done

# the macro testbench with a quarter-width header on a patched copy of the project, at slow_cold
QUARTER := $(BUILD)/header_quarter

header-quarter:
	rm -rf $(QUARTER) && mkdir -p $(QUARTER)
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(QUARTER)
	cd $(QUARTER) && patch -p1 < tests/cases/header_quarter.patch && $(MAKE) cosim generated layout
	cd $(QUARTER) && signoff sim signoff/dahsen.toml macro --corner slow_cold -j 1 --out build/macro_slow_cold

# the macro and read benches against the first cut's tolerances at typical; the macro
# sequence goes in three pieces, because at those tolerances the whole of it outgrows 25 CPU minutes
TOLERANCE_BENCHES := read read_first macro_wake macro_wake_first macro_power_low_first \
                     macro_power_high_first macro_power_low macro_power_high

tolerance: cosim | $(BUILD)
	tclsh benches/macro.tcl macro -piece wake > $(BUILD)/macro_wake.sp
	tclsh benches/macro.tcl macro -piece wake -tolerance first > $(BUILD)/macro_wake_first.sp
	tclsh benches/macro.tcl macro -piece power -rows 0-7 > $(BUILD)/macro_power_low.sp
	tclsh benches/macro.tcl macro -piece power -rows 0-7 -tolerance first > $(BUILD)/macro_power_low_first.sp
	tclsh benches/macro.tcl macro -piece power -rows 8-15 > $(BUILD)/macro_power_high.sp
	tclsh benches/macro.tcl macro -piece power -rows 8-15 -tolerance first > $(BUILD)/macro_power_high_first.sp
	tclsh benches/macro.tcl read -tolerance first > $(BUILD)/read_first.sp
	for bench in $(TOLERANCE_BENCHES); do \
	    signoff sim benches/tolerance.toml $$bench --corner typical --out $(BUILD)/tolerance/$$bench || exit 1; \
	done

# the sleep testbench at its own reltol of 1e-3 and at 1e-4, at typical
tolerance-sleep: generated controller-netlist | $(BUILD)
	tclsh benches/macro.tcl sleep -tolerance tight > $(BUILD)/sleep_tight.sp
	for bench in sleep sleep_tight; do \
	    signoff sim benches/tolerance.toml $$bench --corner typical --out $(BUILD)/tolerance/$$bench || exit 1; \
	done

# the sense testbench's code 0 at fast_hot, at its own reltol of 1e-3 and at 1e-4 on the array's
# slice, and at 1e-4 on the whole array
SENSE_PIECES := sense_slice sense_slice_tight sense_whole_tight

tolerance-sense: generated controller-netlist layout | $(BUILD)
	tclsh benches/macro.tcl sense -codes 0-0 > $(BUILD)/sense_slice.sp
	tclsh benches/macro.tcl sense -codes 0-0 -tolerance tight > $(BUILD)/sense_slice_tight.sp
	tclsh benches/macro.tcl sense -codes 0-0 -array whole -tolerance tight > $(BUILD)/sense_whole_tight.sp
	signoff sim benches/tolerance.toml $(SENSE_PIECES) --corner fast_hot -j $(JOBS) --out $(BUILD)/tolerance_sense

# ten sleep and wake cycles of the checkerboard at the fast and slow corners, five a testbench
sleep-cycles: cosim layout
	tclsh benches/macro.tcl cycles -rows 0-4 > $(BUILD)/cycles_first.sp
	tclsh benches/macro.tcl cycles -rows 5-9 > $(BUILD)/cycles_second.sp
	signoff sim benches/cycles.toml cycles_first cycles_second -j $(JOBS) --out $(BUILD)/sleep_cycles

# sleep current against temperature at the fast corner's process and supply
sleep-temperature: generated controller-netlist
	signoff sim signoff/dahsen.toml sleep --corner fast_hot --at temp=0,27,55,85 -j $(JOBS) --out $(BUILD)/sleep_temperature

# the datasheet's curves, from a sign-off run's folder (the trim codes and the offset) and make sleep-temperature
PLOT_PYTHON := $(BUILD)/plot-venv/bin/python
OFFSET_RUN ?= $(BUILD)/signoff/dahsen

$(PLOT_PYTHON):
	python3 -m venv $(BUILD)/plot-venv
	$(PLOT_PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) doc/plots.py $(OFFSET_RUN) $(OFFSET_RUN) $(BUILD)/sleep_temperature

# the sleep curve alone, after make sleep-temperature
plot-sleep: $(PLOT_PYTHON)
	$(PLOT_PYTHON) doc/plots.py - - $(BUILD)/sleep_temperature

# the controller with the kit cells it needs, for the model's own compilations
CONTROLLER_SOURCES := rtl/controller.sv $(KIT_CELLS)

print-controller-sources: $(KIT_CELLS)
	@echo $(CONTROLLER_SOURCES)

# the model bench at typical, and its comparison at trims 0 and 3 for the trend
model: cosim
	signoff sim signoff/dahsen.toml model --corner typical --out $(BUILD)/model

model-trend: cosim
	signoff sim signoff/dahsen.toml model --corner typical --at trim=0,3 -j 1 --out $(BUILD)/model_trend

# the model's parameters at typical for the logic bench, from the model bench's block runs
MODEL_TYPICAL := $(BUILD)/model_typical

model-parameters: cosim
	rm -rf $(MODEL_TYPICAL)
	signoff sim signoff/dahsen.toml model --corner typical --out $(MODEL_TYPICAL)
	$(PYTHON) model/characterise.py svh --parameters $(MODEL_TYPICAL)/spec/model/typical/parameters.json \
	    --source "make model-parameters (model/characterise.py svh), from the model bench's block runs at typical" \
	    > model/typical.svh

# the self-checking bench around the model; a run that stops before its count fails
logic-bench: $(BUILD)/logic_tb.vvp
	vvp -N $< | tee $(BUILD)/logic_bench.log
	@grep '^failures = ' $(BUILD)/logic_bench.log | grep -q '= 0$$'

$(BUILD)/logic_tb.vvp: model/typical.svh model/dahsen.sv tests/logic_tb.sv $(CONTROLLER_SOURCES)
	$(IVERILOG) -s logic_tb -o $@ $^

# the drawn column, and the array's last column with the replica beside it; magic is run from
# its output folder, where it leaves the .mag views
LAYOUT := $(BUILD)/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT)/column.gds

$(LAYOUT)/column.gds: layout/column.tcl
	rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	cd $(LAYOUT) && $(MAGIC) $(CURDIR)/layout/column.tcl < /dev/null > magic.log 2>&1
	@if grep -q '^Error' $(LAYOUT)/magic.log || ! test -s $@ || ! test -s $(LAYOUT)/edge_column.gds; then \
	    cat $(LAYOUT)/magic.log; rm -f $@; exit 1; fi

layout-picture: $(LAYOUT)/column.gds
	$(PYTHON_EXE) doc/column_layout.py $(LAYOUT)/edge_column.gds doc/column_layout.png edge_column

signoff-column: layout
	signoff run signoff/column.toml -j $(JOBS) | tee $(BUILD)/signoff_column.log
	@tail -n 1 $(BUILD)/signoff_column.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# the project's own measure of LU.b and the wide-metal spacing rules, on its known-answer cases and on the column
rules: layout
	$(PYTHON_EXE) tests/cases/rules_cases.py $(BUILD)/rules_cases
	$(PYTHON_EXE) layout/rules.py --cases $(BUILD)/rules_cases/cases.txt
	$(PYTHON_EXE) layout/rules.py $(LAYOUT)/column.gds column
	$(PYTHON_EXE) layout/rules.py $(LAYOUT)/edge_column.gds edge_column
