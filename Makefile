SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

PYTHON_BASE ?= python3.11
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# The tree's own sources come first, so a patched copy of the project runs its own code.
export PYTHONPATH := $(CURDIR)/src
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

DESIGN := design/pa_cell.toml
SPEC := spec/pa10g.toml
CELLS := pa_core spiral_ld
LAYOUT_SOURCES := $(wildcard src/phoutphase/layout/*.py) src/phoutphase/design.py
NETLIST_SOURCES := src/phoutphase/params.py src/phoutphase/design.py xschem/xschemrc

.PHONY: design test venv layout netlist pictures extract signoff check-guard check-fingers ideal-switch combiner-report devices size clean

design: signoff

# PYTHON ENVIRONMENT
# Every distribution comes at its version in constraints.txt, the build tools too, so the editable
# install builds without isolation instead of fetching the newest setuptools.
$(VENV)/.installed: pyproject.toml constraints.txt
	test -x $(VENV)/bin/python || $(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q -c constraints.txt pip setuptools wheel
	$(VENV)/bin/pip install -q -c constraints.txt --no-build-isolation -e ".[test]"
	touch $@

venv: $(VENV)/.installed

# LAYOUTS
layout: $(CELLS:%=build/gds/%.gds)

build/gds/pa_core.gds: $(DESIGN) $(LAYOUT_SOURCES) | venv
	phoutphase layout $(DESIGN) pa_core $@

build/gds/spiral_ld.gds: $(DESIGN) $(LAYOUT_SOURCES) | venv
	phoutphase layout $(DESIGN) spiral_ld $@

# NETLISTS
SUBCELLS := pa_core pa_branch_lead pa_branch_lag pa_combiner pa_bias
SCHEMATICS := $(sort $(CELLS) $(SUBCELLS)) pa_cell

netlist: $(SCHEMATICS:%=build/netlist/%.spice)

build/xschem/params.tcl: $(DESIGN) $(NETLIST_SOURCES) | venv
	phoutphase params $(DESIGN) $@

build/netlist/%.spice: xschem/%.sch xschem/%.sym build/xschem/params.tcl
	mkdir -p $(HOME)/.xschem $(@D)
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; source $(CURDIR)/build/xschem/params.tcl; set top_is_subckt 1' -o $(@D) $<
	grep -q '^\.subckt $* ' $@
	! grep -Eq '=\?|tcleval' $@

build/netlist/pa_branch_lead.spice build/netlist/pa_branch_lag.spice: xschem/pa_core.sch xschem/pa_core.sym
build/netlist/pa_cell.spice: $(SUBCELLS:%=xschem/%.sch) $(SUBCELLS:%=xschem/%.sym)

# TESTBENCHES
# One schematic gives the four decks. The outphase, gain and full-power decks share
# benches/outphase/sweep.ctl and differ in what it searches; the stress deck runs benches/outphase/stress.ctl.
BENCHES := tb_outphase tb_gain tb_stress tb_psat90
SWEEP := benches/outphase/sweep.ctl
STRESS := benches/outphase/stress.ctl

netlist: $(BENCHES:%=build/netlist/%.spice)

build/netlist/tb_outphase.spice: SEARCH = 0
build/netlist/tb_gain.spice: SEARCH = 1
build/netlist/tb_stress.spice: SEARCH = 2
build/netlist/tb_psat90.spice: SEARCH = 3
build/netlist/tb_outphase.spice build/netlist/tb_gain.spice build/netlist/tb_psat90.spice: CONTROL = $(SWEEP)
build/netlist/tb_stress.spice: CONTROL = $(STRESS)
build/netlist/tb_outphase.spice build/netlist/tb_gain.spice build/netlist/tb_psat90.spice: $(SWEEP)
build/netlist/tb_stress.spice: $(STRESS)
$(BENCHES:%=build/netlist/%.spice): xschem/tb_outphase.sch xschem/pa_cell.sym build/xschem/params.tcl
	mkdir -p $(HOME)/.xschem $(@D)
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; source $(CURDIR)/build/xschem/params.tcl; set outphase_search $(SEARCH); set outphase_control $(CURDIR)/$(CONTROL)' \
	  -o $(@D) -N $(@F) $<
	grep -q '^set search = $(SEARCH)$$' $@
	! grep -Eq '=\?|tcleval|read_data' $@

# The S-parameter deck runs its own control script (benches/sparam/pa_cell.ctl).
SPARAM_CONTROL := benches/sparam/pa_cell.ctl

netlist: build/netlist/tb_sparam.spice

build/netlist/tb_sparam.spice: xschem/tb_sparam.sch xschem/pa_cell.sym $(SPARAM_CONTROL) build/xschem/params.tcl
	mkdir -p $(HOME)/.xschem $(@D)
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; source $(CURDIR)/build/xschem/params.tcl; set sparam_control $(CURDIR)/$(SPARAM_CONTROL)' \
	  -o $(@D) -N $(@F) $<
	grep -q '^set decade_points = ' $@
	grep -q '^Gforce vbias 0 vbias force {gforce}$$' $@
	! grep -Eq '=\?|tcleval|read_data' $@

# The combiner deck drives pa_combiner alone and writes one .ac point at f0 for phoutphase combiner-loss.
netlist: build/netlist/tb_combiner.spice

build/netlist/tb_combiner.spice: xschem/tb_combiner.sch xschem/pa_combiner.sym build/xschem/params.tcl
	mkdir -p $(HOME)/.xschem $(@D)
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; source $(CURDIR)/build/xschem/params.tcl' \
	  -o $(@D) -N $(@F) $<
	grep -q '^ac lin 1 10e9 10e9$$' $@
	grep -q '^xdut drain_lead drain_lag out 0 pa_combiner$$' $@

# The phase deck runs its own control script (benches/phase/phase.ctl) on a testbench that carries
# the check pair beside the cell.
PHASE_CONTROL := benches/phase/phase.ctl

netlist: build/netlist/tb_phase.spice

build/netlist/tb_phase.spice: xschem/tb_phase.sch xschem/pa_cell.sym $(PHASE_CONTROL) build/xschem/params.tcl
	mkdir -p $(HOME)/.xschem $(@D)
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; source $(CURDIR)/build/xschem/params.tcl; set phase_control $(CURDIR)/$(PHASE_CONTROL)' \
	  -o $(@D) -N $(@F) $<
	grep -q '^set theta = 30$$' $@
	grep -q '^XMcheck_a check_a check_a 0 0 sg13_lv_nmos ' $@
	! grep -Eq '=\?|tcleval|read_data' $@

# SCHEMATIC PICTURES
CELL_PICTURES := pa_cell pa_branch_lead pa_combiner pa_bias
PICTURES := $(CELL_PICTURES) tb_outphase tb_sparam tb_combiner tb_phase

pictures: $(PICTURES:%=doc/pa_cell/%.svg)

$(CELL_PICTURES:%=doc/pa_cell/%.svg): doc/pa_cell/%.svg: xschem/%.sym
doc/pa_cell/tb_outphase.svg doc/pa_cell/tb_sparam.svg doc/pa_cell/tb_phase.svg: xschem/pa_cell.sym
doc/pa_cell/tb_combiner.svg: xschem/pa_combiner.sym

# Layer 13 carries the kit's size texts. The pictures leave it out, because cap_cmim's
# capacitance formula there can't read the SI suffixes of params.tcl.
doc/pa_cell/%.svg: xschem/%.sch xschem/picture.tcl build/xschem/params.tcl
	mkdir -p $(HOME)/.xschem $(@D)
	xschem -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; source $(CURDIR)/build/xschem/params.tcl; set dark_colorscheme 0; set enable_layer(13) 0' \
	  --command 'source $(CURDIR)/xschem/picture.tcl; picture $(CURDIR)/$@' $<
	test -s $@

doc/pa_cell/pa_cell.svg: $(SUBCELLS:%=xschem/%.sym)

# OWN EXTRACTION OF CELLS THAT HOLD INDUCTORS
extract: build/extracted/spiral_ld.spice

build/extracted/spiral_ld.spice: build/gds/spiral_ld.gds build/netlist/spiral_ld.spice | venv
	phoutphase extract $< spiral_ld build/netlist/spiral_ld.spice $@

# CHECKS
check-guard: build/gds/pa_core.gds | venv
	phoutphase check-guard $< pa_core

check-fingers: build/gds/pa_core.gds | venv
	phoutphase check-fingers $< pa_core $(DESIGN)

# DEVICE DATA AT THE LOCKED CORNERS
devices: | venv
	phoutphase characterise --out build/devices

# SIZING, AFTER make devices
size: | venv
	phoutphase size $(SPEC) --devices build/devices --out $(DESIGN)

# COMBINER MATHS
ideal-switch: | venv
	phoutphase ideal-switch

combiner-report: | venv
	phoutphase combiner-report doc/combiner.md

signoff: layout netlist extract
	signoff run signoff/pa_cell.toml

# The optimiser's study case runs ngspice trials for about four minutes on two workers, so it runs beside the
# rest of the suite, each pytest in a temporary folder of its own; the target fails where either fails.
STUDY_TESTS := tests/test_optimise_study.py
test: venv
	@mkdir -p build
	@rm -rf build/pytest_study build/pytest_rest
	python -m pytest -q -p no:cacheprovider --basetemp=$(CURDIR)/build/pytest_study $(STUDY_TESTS) > build/pytest_study.out 2>&1 & \
	study=$$!; \
	python -m pytest -q --basetemp=$(CURDIR)/build/pytest_rest --ignore=$(STUDY_TESTS); rest=$$?; \
	wait $$study; found=$$?; \
	echo "== $(STUDY_TESTS)"; cat build/pytest_study.out; \
	test $$rest -eq 0 && test $$found -eq 0

clean:
	rm -rf build
