# Kremono build, benches and checks
SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ota bootstrap mdac1 mdac comparator dac_logic clkgen bias refgen decap_vdd decap_vr
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all drawn schematics rtl test ramp check clean pending

all: schematics rtl

# schematics: drawn from the cell sources, then netlisted by xschem and compared with the source
xschem/%.sch xschem/%.sym: cells/%.spice tools/spice2sch.py
	$(PYTHON) tools/spice2sch.py draw $< xschem

xschem/mdac.sch xschem/mdac1.sch: xschem/ota.sym

build/schematic/%.spice: xschem/%.sch
	@mkdir -p build/schematic $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/schematic -N $*.spice $*.sch > $(CURDIR)/build/schematic/$*.log 2>&1
	$(PYTHON) tools/spice2sch.py check cells/$*.spice $@

schematics: $(CELLS:%=build/schematic/%.spice)

# draw every schematic afresh (ota first, since the mdacs place its symbol)
drawn:
	for cell in $(CELLS); do $(PYTHON) tools/spice2sch.py draw cells/$$cell.spice xschem || exit 1; done

# correction logic for ngspice's d_cosim
build/rtl/kremono_correct.vvp: rtl/kremono_correct.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

rtl: build/rtl/kremono_correct.vvp

benches/ramp64.inc: tools/ramp_pwl.py
	$(PYTHON) tools/ramp_pwl.py adc > $@

benches/backend64.inc: tools/ramp_pwl.py
	$(PYTHON) tools/ramp_pwl.py backend > $@

test:
	$(PYTHON) -m pytest -q tests

# the whole converter at typical: codes and figures
ramp: all
	signoff sim signoff/kremono.toml adc_ramp --corner tt
	@cat build/signoff/kremono.sim.adc_ramp/spec/adc_ramp/tt/post.log 2>/dev/null || true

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
