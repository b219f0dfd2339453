IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
SIGNOFF_JOBS ?= $(shell nproc)
CONFIG := signoff/towline_cam.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STIMULUS := $(foreach bench,lookup mismatch array standby,benches/$(bench)_stimulus.sp)

.PHONY: all logic stimulus lookup array standby mismatch blocks deps test clean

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

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps all
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config; done

clean:
	rm -rf build
