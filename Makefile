IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
SIGNOFF_JOBS ?= $(shell nproc)
CONFIG := signoff/towline_cam.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STIMULUS := $(foreach bench,lookup mismatch array standby drift,benches/$(bench)_stimulus.sp)
TEMPERATURE_CORNER ?= ss

.PHONY: all logic logic-bench logic-cells stimulus gds loads picture lookup array standby mismatch mismatch-long model blocks drift drift-temperature crossings crossings-macro crossings-delay-line flow plots deps test clean

all: logic stimulus gds loads logic-cells

logic: build/cam_ctrl.vvp build/cam_ctrl_boundary.vvp

build/cam_ctrl.vvp: rtl/cam_ctrl_cosim.sv rtl/cam_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ rtl/cam_ctrl_cosim.sv rtl/cam_ctrl.sv

# the lookup and mismatch benches run the logic in a wrapper that can set the code to R + 1
build/cam_ctrl_boundary.vvp: benches/cam_ctrl_boundary.sv rtl/cam_ctrl_cosim.sv rtl/cam_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -s cam_ctrl_boundary_cosim -o $@ benches/cam_ctrl_boundary.sv rtl/cam_ctrl_cosim.sv rtl/cam_ctrl.sv

# the routed cam_ctrl as kit cells with its extracted wire, for the full-array bench: the stock flow
# into build/flow, then the netlist; signoff compares it with the committed benches/cam_ctrl_cells.sp
logic-cells: build/cam_ctrl_cells.sp

build/cam_ctrl_cells.sp: rtl/cam_ctrl.sv flow/config.mk flow/constraint.sdc flow/cts.tcl flow/run.py flow/netlist.py
	$(PYTHON) flow/run.py
	$(PYTHON) flow/netlist.py build/flow/results/sky130hd/cam_ctrl/base $@

# the logic bench as signoff runs it, in build/logic
logic-bench:
	$(PYTHON) benches/logic_bench.py

# the stimulus files are committed; this rewrites them from the programs
stimulus: $(STIMULUS)

$(STIMULUS): benches/program.py
	$(PYTHON) benches/program.py benches

lookup array standby mismatch model: all
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

blocks: all
	$(SIGNOFF) sim benches/blocks.toml delay_line --corner tt

# the corners' crossings of the ranges, outside CI; results in doc/crossings.md
# A delay-line run holds 4.4 GB, so those run two at a time. The delay line's runs do not
# involve the rows, so the two halves can be run apart. Any failed run fails its target.
CROSSINGS := build/crossings

crossings: crossings-macro crossings-delay-line

crossings-macro: all
	rm -rf $(CROSSINGS)/macro && mkdir -p $(CROSSINGS)/macro
	status=0; \
	$(SIGNOFF) sim --out $(CROSSINGS)/macro/lookup_ss_85c $(CONFIG) lookup --corner ss --at temp=85 > $(CROSSINGS)/macro/lookup_ss_85c.log 2>&1 & p1=$$!; \
	$(SIGNOFF) sim --out $(CROSSINGS)/macro/lookup_ff_1v62 $(CONFIG) lookup --corner ff --at vdd=1.62 > $(CROSSINGS)/macro/lookup_ff_1v62.log 2>&1 & p2=$$!; \
	$(SIGNOFF) sim --out $(CROSSINGS)/macro/lookup_ff_0c $(CONFIG) lookup --corner ff --at temp=0 > $(CROSSINGS)/macro/lookup_ff_0c.log 2>&1 & p3=$$!; \
	$(SIGNOFF) sim --out $(CROSSINGS)/macro/standby_ff_1v62 $(CONFIG) standby --corner ff --at vdd=1.62 > $(CROSSINGS)/macro/standby_ff_1v62.log 2>&1 & p4=$$!; \
	for pid in $$p1 $$p2 $$p3 $$p4; do wait $$pid || status=1; done; \
	cat $(CROSSINGS)/macro/*.log; \
	exit $$status

crossings-delay-line: all
	rm -rf $(CROSSINGS)/delay_line && mkdir -p $(CROSSINGS)
	status=0; \
	$(SIGNOFF) sim -j 2 --out $(CROSSINGS)/delay_line benches/blocks.toml delay_line --corner ss,ff --at temp=0,85 --at vdd=1.62,1.98 > $(CROSSINGS)/delay_line.log 2>&1 || status=1; \
	cat $(CROSSINGS)/delay_line.log; \
	exit $$status

# both supply-drift decks at every corner, outside CI (CI runs them at ff); results in the README
DRIFT_RUNS := build/drift

drift: all
	status=0; \
	$(SIGNOFF) sim -j $(SIGNOFF_JOBS) --out $(DRIFT_RUNS) $(CONFIG) drift_down drift_up --corner tt,ss,ff,sf,fs \
	  > $(DRIFT_RUNS).log 2>&1 || status=1; \
	cat $(DRIFT_RUNS).log; \
	for log in $(DRIFT_RUNS)/spec/drift_*/*/post.log; do \
	  echo "$$log:" $$(grep -o 'wrong_flags = [0-9]*\|code = [0-9]*\|margin_ps = [-0-9.]*' $$log); \
	done; \
	exit $$status

# 40 mismatch samples at ss, 1.62 V and 85 C, drawn with a seed that CI does not use; about 240 CPU-minutes
MISMATCH_LONG := build/mismatch_long
MISMATCH_LONG_SAMPLES := 40
MISMATCH_LONG_SEED := 20261223

mismatch-long: all
	status=0; \
	$(SIGNOFF) sim -j $(SIGNOFF_JOBS) --out $(MISMATCH_LONG) $(CONFIG) mismatch --corner ss --at temp=85 \
	  --samples $(MISMATCH_LONG_SAMPLES) --seed $(MISMATCH_LONG_SEED) > $(MISMATCH_LONG).log 2>&1 || status=1; \
	cat $(MISMATCH_LONG).log; \
	$(PYTHON) benches/mismatch_stats.py $(MISMATCH_LONG) $(MISMATCH_LONG_SAMPLES) > $(MISMATCH_LONG).summary || status=1; \
	cat $(MISMATCH_LONG).summary; \
	exit $$status

# Calibrate at one end of the temperature range, then search at the other with that code, both ways.
# The wrapper passes the logic through with CODE=-1 and replaces the calibrated code otherwise.
TEMPERATURE_RUNS := build/drift_temperature
TEMPERATURE_FIGURES := 'wrong_flags=[0-9]*\|code=[0-9]*\|margin_ps=[-0-9.]*\|crossing_ps=[-0-9.]*'

drift-temperature: all
	rm -rf $(TEMPERATURE_RUNS) && mkdir -p $(TEMPERATURE_RUNS)
	set -e; for pair in "0 85" "85 0"; do \
	  set -- $$pair; \
	  $(IVERILOG) -g2012 -s cam_ctrl_code_cosim -Pcam_ctrl_code_cosim.CODE=-1 -o build/cam_ctrl_code.vvp \
	    benches/cam_ctrl_code.sv rtl/cam_ctrl_cosim.sv rtl/cam_ctrl.sv; \
	  $(SIGNOFF) sim -j 1 --out $(TEMPERATURE_RUNS)/calibrate_$$1 benches/drift_temperature.toml drift_temperature \
	    --corner $(TEMPERATURE_CORNER) --at temp=$$1 > $(TEMPERATURE_RUNS)/calibrate_$$1.log; \
	  cat $(TEMPERATURE_RUNS)/calibrate_$$1.log; \
	  code=$$(sed -n 's/.*[ ,]code=\([0-9]*\).*/\1/p' $(TEMPERATURE_RUNS)/calibrate_$$1.log); \
	  test -n "$$code"; \
	  $(IVERILOG) -g2012 -s cam_ctrl_code_cosim -Pcam_ctrl_code_cosim.CODE=$$code -o build/cam_ctrl_code.vvp \
	    benches/cam_ctrl_code.sv rtl/cam_ctrl_cosim.sv rtl/cam_ctrl.sv; \
	  $(SIGNOFF) sim -j 1 --out $(TEMPERATURE_RUNS)/search_$$2 benches/drift_temperature.toml drift_temperature \
	    --corner $(TEMPERATURE_CORNER) --at temp=$$2 > $(TEMPERATURE_RUNS)/search_$$2.log; \
	  cat $(TEMPERATURE_RUNS)/search_$$2.log; \
	  echo "$(TEMPERATURE_CORNER), calibrated at $$1 C:" $$(grep -o $(TEMPERATURE_FIGURES) $(TEMPERATURE_RUNS)/calibrate_$$1.log) \
	    >> $(TEMPERATURE_RUNS)/summary.log; \
	  echo "$(TEMPERATURE_CORNER), code from $$1 C, searched at $$2 C:" $$(grep -o $(TEMPERATURE_FIGURES) $(TEMPERATURE_RUNS)/search_$$2.log) \
	    >> $(TEMPERATURE_RUNS)/summary.log; \
	done
	cat $(TEMPERATURE_RUNS)/summary.log

# the word row's layouts, drawn by a script with klayout.db (PYTHON_EXE must import klayout)
PYTHON_EXE ?= python3
GDS := $(foreach cell,xor_cell nor_cell energizer word_row replica_row array_top,build/gds/$(cell).gds)

gds: $(GDS)

$(GDS) &: layout/word_row.py
	$(PYTHON_EXE) layout/word_row.py build/gds

# the lumped words and spine wire of the benches, from a fresh extraction of array_top;
# signoff compares the result with the committed benches/array_loads.sp
loads: build/array_loads.sp

build/array_loads.sp: $(GDS) benches/loads.py
	$(SIGNOFF) extract signoff/word_row.toml array_top
	$(PYTHON_EXE) benches/loads.py build/extracted/array_top.spice $@

# the committed picture of the drawn row
picture: build/gds/word_row.gds
	$(PYTHON_EXE) layout/render.py build/gds/word_row.gds word_row doc/word_row.png 1400

# cam_ctrl through the stock OpenROAD flow into build/flow, by the script that the flow bench runs
flow:
	$(PYTHON) flow/run.py

# the datasheet's curves, from the run folder of the last signoff run of towline_cam
plots:
	$(PYTHON) doc/plots.py build/signoff/towline_cam doc

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the configurations run side by side; the drawn row's needs two cores and a few minutes
# Two jobs more than cores for towline_cam ran twelve simulations at once, and the kernel killed
# the array bench for memory, so each configuration keeps to the cores.
ROW_JOBS ?= 2

test: deps all
	$(PYTHON) -m pytest -q tests
	mkdir -p build/logs
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  jobs=$(SIGNOFF_JOBS); test $$name = word_row && jobs=$(ROW_JOBS); \
	  $(SIGNOFF) run -j $$jobs $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf build
