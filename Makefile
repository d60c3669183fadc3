# Kremono build, benches and checks
SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := bootstrap ota cmfb booster_n booster_p mdac_sc mdac1_sc comparator dac_logic clkgen bias refgen decap_vdd decap_vr
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv schematics layouts extracted rtl test ramp check clean pending crossings threshold power pictures flow

all: venv schematics layouts extracted rtl

# Python packages live in a virtual environment, since the distribution's python refuses system-wide installs
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check pytest

venv: $(VENV)/bin/python

# netlists of the leaf schematics, written by xschem
build/schematic/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/schematic $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/schematic -N $*.spice $*.sch > $(CURDIR)/build/schematic/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

schematics: $(CELLS:%=build/schematic/%.spice)

# layouts, drawn by their Magic scripts
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "magic wrote no layout for $*" >&2; exit 1; }

layouts: $(LAYOUTS:%=build/layout/%.gds)

# What the benches simulate of each drawn leaf: signoff's extraction, whose nets carry the schematic's names,
# with the parallel fingers of each transistor merged into one device.
DRAWN := comparator mdac_sc ota cmfb booster_n booster_p bias

build/pex/%.spice: build/layout/%.gds build/schematic/%.spice tools/merge_fingers.py
	@mkdir -p build/pex
	signoff extract signoff/records/kremono_layouts.toml $* > build/pex/$*.log 2>&1 || { cat build/pex/$*.log; exit 1; }
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

extracted: $(DRAWN:%=build/pex/%.spice)

# correction logic for ngspice's d_cosim
build/rtl/kremono_correct.vvp: rtl/kremono_correct.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

rtl: build/rtl/kremono_correct.vvp

# correction logic through the kit's ORFS flow ($(FLOW_HOME)), everything under build/flow: final slack at the
# slow and fast corners and detailed-route violations (the bench flow)
flow:
	bash scripts/flow.sh

benches/ramp64.inc: tools/ramp_pwl.py
	$(PYTHON) tools/ramp_pwl.py adc > $@

benches/backend64.inc: tools/ramp_pwl.py
	$(PYTHON) tools/ramp_pwl.py backend > $@

test: venv
	$(PYTHON) -m pytest -q tests

# the whole converter at typical: codes and figures
ramp: all
	signoff sim signoff/kremono.toml adc_ramp --corner tt
	@cat build/signoff/kremono.sim.adc_ramp/spec/adc_ramp/tt/post.log 2>/dev/null || true

# Outside CI: each block's shortest bench at the crossings of the specification's ranges (make -j4 crossings runs
# the corners side by side), and the stage-1 threshold run with a full-scale 9 MHz input. Logs go to build/records.
RECORDS := signoff/records/kremono_records.toml
CROSSING_BENCHES := bootstrap loops ota_gain mdac7_settle mdac1_settle stage_gain switch_ron comp_offset comp_speed clk_timing startup backend
CROSSING_CORNERS := ss_cold ff_hot_lv ss_cold_bcs ff_cold_wcs

crossings: $(CROSSING_CORNERS:%=build/records/crossings.%)

build/records/crossings.%: all
	@mkdir -p build/records
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(RECORDS) $$bench --corner $* --samples 0 --out build/records/$$bench.$* \
	        > build/records/$$bench.$*.log 2>&1; \
	    grep "^$$bench $*:" build/records/$$bench.$*.log || echo "$$bench $*: no figures, see build/records"; \
	done | tee $@

threshold: all
	@mkdir -p build/records
	for corner in ss_cold ff_cold; do \
	    signoff sim $(RECORDS) stage1_threshold --corner $$corner --samples 0 --out build/records/stage1_threshold.$$corner \
	        > build/records/stage1_threshold.$$corner.log 2>&1; \
	    grep "^stage1_threshold $$corner:" build/records/stage1_threshold.$$corner.log || echo "stage1_threshold $$corner: no figures"; \
	done

# Outside CI: the supply power of each block of the whole converter at typical, on a full-scale 9 MHz input
power: all
	@mkdir -p build/records
	signoff sim $(RECORDS) power_blocks --corner tt --samples 0 --out build/records/power_blocks.tt \
	    > build/records/power_blocks.tt.log 2>&1
	grep "^power_blocks tt:" build/records/power_blocks.tt.log || { echo "power_blocks tt: no figures"; exit 1; }

# pictures for the docs, from the committed sources (needs Debian's librsvg2-bin), and the datasheet's plots from
# the bench results of a signoff run (RUNS, its spec folder); matplotlib goes into the venv here only, never in CI
RUNS := build/signoff/kremono/spec

pictures: venv schematics layouts
	tools/schematic_png.sh comparator doc/comparator_schematic.png 1800 1200
	tools/schematic_png.sh ota doc/ota_schematic.png 2000 1000
	for cell in $(DRAWN); do \
	    klayout -zz -rd gds=build/layout/$$cell.gds -rd out=doc/layout_$$cell.png -rd width=700 -rd height=700 \
	        -r tools/layout_png.py || exit 1; \
	done
	$(VENV)/bin/pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) tools/datasheet_plots.py --runs $(RUNS) --out doc
	$(PYTHON) tools/datasheet_plots.py --runs $(RUNS) --captions

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: all test
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	    verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	    case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
