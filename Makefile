# frost-warden

PYTHON ?= python3
VENV := build/venv
STAMP := $(VENV)/.installed
CONFIG := signoff/frost_warden.toml
CORNER ?= tt_27C_0v60
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
BLOCKS := benches/blocks/blocks.toml
SIGNOFF_RUN ?= build/signoff/frost_warden
TABLE_CORNERS := tt_27C_0v60,ss_0C_0v54,ff_70C_0v66
CROSSINGS := ss_0C_0v54,ff_70C_0v54,ss_0C_0v54_res_low,ff_70C_0v66_res_high
export PATH := $(abspath $(VENV))/bin:$(PATH)

# a failing sim ahead of tee fails the recipe
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all setup check demo signoff sim offset-corners layout layout-plot ripple startup-corners trip-mismatch blocks crossings datasheet-plots delay-sweep model-cards clean

all: check

# install the Python packages of the measurement code
$(STAMP):
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir numpy scipy pytest matplotlib
	touch $@

setup: $(STAMP)

# measurement code tests
check: $(STAMP)
	$(VENV)/bin/python -m pytest -q tests

# trip and function benches at one corner
demo: $(STAMP)
	signoff sim $(CONFIG) function --corner $(CORNER)
	signoff sim $(CONFIG) trip --corner $(CORNER)

# one bench at one corner, as BENCH=name
sim: $(STAMP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# offset samples at the slow and fast corners, outside CI
offset-corners: $(STAMP)
	signoff sim $(CONFIG) offset --corner ss_0C_0v54,ff_70C_0v66

# draw the comparator core, the divider, the deglitch timer and the macro top cell, cell views, GDS and LEF under build
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fw_core.tcl
	test -s build/fw_core.mag -a -s build/fw_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fw_divider.tcl
	test -s build/fw_divider.mag -a -s build/fw_divider.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fw_deglitch.tcl
	test -s build/fw_deglitch.mag -a -s build/fw_deglitch.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/frost_warden.tcl
	test -s build/frost_warden.mag -a -s build/frost_warden.gds -a -s build/frost_warden.lef

# plots of the drawn core, the deglitch timer and the macro
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/fw_core.gds doc/fw_core_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/fw_deglitch.gds doc/fw_deglitch_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/frost_warden.gds doc/frost_warden_layout.png --width 400

# block decks of the design notes at the three corners, schematic, outside CI
blocks: $(STAMP)
	mkdir -p build/blocks
	for bench in bias low_tap gain divider pnp vref_load; do \
		signoff sim $(BLOCKS) $$bench --corner $(TABLE_CORNERS) --schematic --samples 0 | tee build/blocks/$$bench.log || exit 1; \
	done

# shortest bench of each block, then the headroom, trip and delay rows, at the crossings, schematic, outside CI
crossings: $(STAMP)
	mkdir -p build/crossings
	for bench in bias alpha gain divider startup function headroom trip delay; do \
		signoff sim $(BLOCKS) $$bench --corner $(CROSSINGS) --schematic --samples 0 | tee build/crossings/$$bench.log || exit 1; \
	done

# falling trip under mismatch, 30 samples at each of the three corners, extracted core and divider, outside CI
trip-mismatch: $(STAMP) layout
	mkdir -p build/signoff
	signoff sim $(CONFIG) trip --corner $(TABLE_CORNERS) --samples 30 --out build/signoff/trip_mismatch -j 2 | tee build/signoff/trip_mismatch.log

# datasheet table and plots from the last sign-off run, as SIGNOFF_RUN=folder
datasheet-plots: $(STAMP)
	$(VENV)/bin/python doc/plot_datasheet.py $(SIGNOFF_RUN)

# ripple benches at the three corners, extracted core and divider, as in the sign-off
RIPPLE_BENCHES := ripple_vdd_10k ripple_vdd_100k ripple_vdd_1m ripple_vstor_10k ripple_vstor_100k ripple_vstor_1m
ripple: $(STAMP) layout
	mkdir -p build/signoff
	signoff sim $(CONFIG) $(RIPPLE_BENCHES) --corner $(TABLE_CORNERS) --out build/signoff/ripple -j 6 | tee build/signoff/ripple.log

# startup bench at fs and sf, at both ends of the supply and temperature ranges, extracted leaves, outside CI
SKEWED := fs_27C_0v60,sf_27C_0v60,fs_0C_0v54,sf_0C_0v54,fs_70C_0v66,sf_70C_0v66
startup-corners: $(STAMP) layout
	mkdir -p build/signoff
	signoff sim benches/startup_corners.toml startup --corner $(SKEWED) --out build/signoff/startup_corners -j 6 | tee build/signoff/startup_corners.log

# model over ramp rates with transistor anchors, extracted core, outside CI; the table keeps every failure
delay-sweep: $(STAMP) layout
	mkdir -p build/signoff; status=0; \
	signoff sim benches/model/delay_sweep.toml delay_sweep --corner $(TABLE_CORNERS) --out build/signoff/delay_sweep -j 3 | tee build/signoff/delay_sweep.log || status=$$?; \
	$(VENV)/bin/python doc/plot_delay_sweep.py build/signoff/delay_sweep || status=$$?; \
	exit $$status

# fitted model cards of the last sign-off run, as SIGNOFF_RUN=folder
model-cards:
	$(PYTHON) model/collect_cards.py $(SIGNOFF_RUN)

# whole sign-off run
signoff: $(STAMP)
	signoff run $(CONFIG)

clean:
	rm -rf build spec
