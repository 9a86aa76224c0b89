# siskin-cds build and test

SHELL := /bin/bash
CELLS := preamp reset_amp s2d integrator bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all netlists sequencer layout test unit rtl-test flow signoff oppoint crossed sweep schematic-pictures clean

all: netlists sequencer layout

netlists: $(NETLISTS)

# xschem exits non-zero on a warning too, such as an unconnected pin
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<

sequencer: build/sequencer/sequencer.spice

layout: build/layout/integrator.gds

# Magic exits with status 0 after a script error, so the rule removes the old cell and then
# checks that new ones were written
build/layout/integrator.gds: layout/integrator.tcl
	@mkdir -p build/layout
	@rm -f build/layout/integrator.mag build/layout/integrator.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/integrator.tcl > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; false)
	@test -f build/layout/integrator.mag -a -f build/layout/integrator.gds || (tail -20 build/layout/magic.log; false)

build/sequencer/sequencer.json: rtl/sequencer.sv scripts/synth.tcl
	@mkdir -p build/sequencer
	yosys -q -l build/sequencer/synth.log -c scripts/synth.tcl

build/sequencer/sequencer.spice: build/sequencer/sequencer.json scripts/cells_to_spice.py
	$(PYTHON) scripts/cells_to_spice.py $< sequencer $@

test: unit rtl-test signoff

unit:
	$(PYTHON) -m pytest -q tests

# The bench prints its counts and exits 0 when it ran to the end, so the counts decide here
rtl-test:
	@mkdir -p build/rtl
	set -o pipefail; SIGNOFF_DIR=build/rtl bash benches/sequencer.sh | tee build/rtl/sequencer.log
	@for figure in failures unknown_outputs reset_test_failures; do \
		grep -qx "$$figure = 0" build/rtl/sequencer.log || { echo "rtl-test: $$figure is not 0"; exit 1; }; \
	done

# Sequencer in the stock OpenROAD flow, about two minutes on two cores
flow:
	bash flow/run.sh

# The integrator's own sign-off is mostly single-threaded layout checks, so it runs beside the
# channel's; its log is printed after the channel's
signoff: all
	@mkdir -p build
	signoff run signoff/integrator.toml > build/integrator_signoff.log 2>&1 & integrator=$$!; \
	signoff run signoff/channel.toml; channel=$$?; \
	wait $$integrator; integrator=$$?; \
	cat build/integrator_signoff.log; \
	test $$integrator -eq 0 -a $$channel -eq 0

# The datasheet's pictures of the schematics, through xschem's SVG output (needs rsvg-convert and
# ImageMagick as well)
schematic-pictures:
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) scripts/plot_schematics.py

clean:
	rm -rf build spec

# Saturation margins at the extreme corners, on the schematic netlists
OPPOINT_RUNS := build/oppoint/spec/oppoint
oppoint: all
	signoff sim benches/oppoint.toml oppoint --corner ss_cold,ff_cold --schematic -j 2 --out build/oppoint
	$(PYTHON) -m siskin.oppoint --table doc/operating_points.md ss_cold=$(OPPOINT_RUNS)/ss_cold ff_cold=$(OPPOINT_RUNS)/ff_cold

# Each block's shortest bench at the crossed corners, and the 11-step transfer, on the schematic
# netlists
CROSSED := ss_cold_hv,ff_hot_lv,tt_rc_high,tt_rc_low,ss_cold_rc_low,ff_cold_rc_high,sf_cold,sf_hot,fs_cold,fs_hot
crossed: all
	signoff sim benches/crossed.toml preamp_loop reset_loop s2d_loop integrator_loop cmfb_loop startup frame linearity --corner $(CROSSED) --schematic --out build/crossed

# 101-step linearity sweep on the model, with the parameters fitted at each corner by the model
# bench's block runs. The sweep runs even when a fit fails, so that the failure is recorded.
SWEEP_CORNERS := tt,ss_cold,ss_hot,ff_cold
sweep: all
	signoff sim signoff/channel.toml model_fit --corner $(SWEEP_CORNERS) -j 2 --out build/sweep_fit; fit=$$?; \
	$(PYTHON) -m siskin.sweep build/sweep_fit/spec/model_fit; sweep=$$?; \
	test $$fit -eq 0 -a $$sweep -eq 0
