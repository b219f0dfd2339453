IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
SIGNOFF_JOBS ?= $(shell nproc)
CONFIG := signoff/towline_cam.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STIMULUS := $(foreach bench,lookup mismatch array standby,benches/$(bench)_stimulus.sp)

.PHONY: all logic stimulus lookup array standby mismatch blocks crossings deps test clean

all: logic stimulus

logic: build/cam_ctrl.vvp

build/cam_ctrl.vvp: rtl/cam_ctrl_cosim.sv rtl/cam_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ rtl/cam_ctrl_cosim.sv rtl/cam_ctrl.sv

# the stimulus files are committed; this rewrites them from the programs
stimulus: $(STIMULUS)

$(STIMULUS): benches/program.py
	$(PYTHON) benches/program.py benches

lookup array standby mismatch: all
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

blocks: all
	$(SIGNOFF) sim benches/blocks.toml delay_line --corner tt

# the corners' crossings of the ranges, outside CI; results in doc/crossings.md
CROSSINGS := build/crossings

crossings: all
	rm -rf $(CROSSINGS) && mkdir -p $(CROSSINGS)
	$(SIGNOFF) sim --out $(CROSSINGS)/lookup_ss_85c $(CONFIG) lookup --corner ss --at temp=85 > $(CROSSINGS)/lookup_ss_85c.log 2>&1 & \
	$(SIGNOFF) sim --out $(CROSSINGS)/lookup_ff_1v62 $(CONFIG) lookup --corner ff --at vdd=1.62 > $(CROSSINGS)/lookup_ff_1v62.log 2>&1 & \
	$(SIGNOFF) sim --out $(CROSSINGS)/lookup_ff_0c $(CONFIG) lookup --corner ff --at temp=0 > $(CROSSINGS)/lookup_ff_0c.log 2>&1 & \
	$(SIGNOFF) sim --out $(CROSSINGS)/standby_ff_1v62 $(CONFIG) standby --corner ff --at vdd=1.62 > $(CROSSINGS)/standby_ff_1v62.log 2>&1 & \
	$(SIGNOFF) sim -j 3 --out $(CROSSINGS)/delay_line benches/blocks.toml delay_line --corner ss,ff --at temp=0,85 --at vdd=1.62,1.98 > $(CROSSINGS)/delay_line.log 2>&1 & \
	wait
	cat $(CROSSINGS)/*.log

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps all
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config; done

clean:
	rm -rf build
