PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
VENV = .venv
PYTHON = $(VENV)/bin/python
PIP = $(VENV)/bin/pip
# the venv's python is a link to the machine's interpreter, so the date of the set-up goes in a file of its own
INSTALLED = $(VENV)/figpump.installed
RECORD ?= sizing/cp_integrator.toml
BUILD ?= build
CELLS_DIR ?= cells
SWITCHES = cp_switch_sample cp_switch_middle cp_switch_join cp_switch_reference cp_switch_summing
CELLS = $(SWITCHES) cp_caparray
# cells with a schematic and no layout yet
SCHEMATIC_ONLY = cp_ota cp_inverter cp_nand cp_cmfb cp_integrator
SCHEMATICS = $(CELLS:%=$(CELLS_DIR)/%.spice) $(SCHEMATIC_ONLY:%=$(CELLS_DIR)/%.spice)
LAYOUTS = $(CELLS:%=$(BUILD)/gds/%.gds)
CASE_RECORD = tests/cases/sizing_7um.toml
CASE_BUILD = build/case7
# each build folder but build/ signs off into a report folder of its own, build/signoff/cp_integrator-NAME
VARIANT = $(if $(filter build,$(BUILD)),,-$(notdir $(BUILD)))

.PHONY: all setup constraints kit netlist records layout test quick model bench signoff case clean

all: netlist layout test signoff

# PYTHON
setup: $(INSTALLED)

$(INSTALLED): pyproject.toml constraints.txt
	python3 -m venv $(VENV)
	$(PIP) install --quiet -c constraints.txt --upgrade pip
	$(PIP) install --quiet -c constraints.txt -e '.[test]'
	touch $@

# pins of the venv in use, to be committed after a package change
constraints: $(INSTALLED)
	{ echo "# Written by make constraints: pip freeze of the venv that ran the tests and benches."; \
	  $(PIP) freeze --all --exclude-editable | grep -v '^figpump'; } > constraints.txt
	touch $(INSTALLED)

# KIT
kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; it must be the folder that holds $(PDK)"; exit 1; }
	@test -d "$(PDK_ROOT)" || { echo "PDK_ROOT=$(PDK_ROOT) is not a folder; it must be the folder that holds $(PDK)"; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "PDK=$(PDK): no kit $(PDK) in PDK_ROOT=$(PDK_ROOT), which holds" \
		"$$(ls $(PDK_ROOT) | paste -sd ' ')"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "PDK=$(PDK): the kit has no Magic start-up file $(MAGICRC)"; exit 1; }

# SCHEMATICS AND GENERATOR PARAMETERS
netlist: kit $(SCHEMATICS) $(BUILD)/sizing.tcl

$(SCHEMATICS) $(BUILD)/sizing.tcl &: $(RECORD) figpump/netlist.py figpump/sizing.py $(INSTALLED)
	$(PYTHON) -m figpump netlist $(RECORD) --cells $(CELLS_DIR) --parameters $(BUILD)/sizing.tcl

# the schematics and the generators' parameters come from RECORD as it is, so the layouts match the schematics
records: $(SCHEMATICS) $(BUILD)/sizing.tcl
	$(PYTHON) -m figpump netlist $(RECORD) --cells $(CELLS_DIR) --parameters $(BUILD)/sizing.tcl --check

# LAYOUT
layout: kit records $(LAYOUTS)

$(LAYOUTS): | records

# one generator draws every switch class, named by FIGPUMP_SWITCH
$(BUILD)/gds/cp_switch_%.gds: layout/cp_switch.tcl $(BUILD)/sizing.tcl | kit
	mkdir -p $(BUILD)/gds $(BUILD)/magic
	rm -f $@
	FIGPUMP_BUILD=$(BUILD) FIGPUMP_SWITCH=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/cp_switch.tcl \
		> $(BUILD)/magic/cp_switch_$*.log 2>&1 </dev/null || { tail -n 30 $(BUILD)/magic/cp_switch_$*.log; exit 1; }
	@test -s $@ || { tail -n 30 $(BUILD)/magic/cp_switch_$*.log; echo "magic wrote no $@"; exit 1; }

$(BUILD)/gds/%.gds: layout/%.tcl $(BUILD)/sizing.tcl | kit
	mkdir -p $(BUILD)/gds $(BUILD)/magic
	rm -f $@
	FIGPUMP_BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > $(BUILD)/magic/$*.log 2>&1 </dev/null \
		|| { tail -n 30 $(BUILD)/magic/$*.log; exit 1; }
	@test -s $@ || { tail -n 30 $(BUILD)/magic/$*.log; echo "magic wrote no $@"; exit 1; }

test: $(INSTALLED) netlist layout
	$(PYTHON) -m pytest -q --durations=5

# the tests that run no ngspice, a few seconds
quick: kit $(INSTALLED)
	$(PYTHON) -m pytest -q -m 'not ngspice'

model: $(INSTALLED)
	$(PYTHON) -m figpump model table1
	$(PYTHON) -m figpump model table2
	$(PYTHON) -m figpump model design

bench: $(INSTALLED)
	$(PYTHON) -m figpump bench behavioural

# checks of signoff run, all by default
ONLY ?=

signoff: netlist layout
	signoff run signoff/cp_integrator.toml -D build=$(BUILD) -D cells=$(CELLS_DIR) -D variant=$(VARIANT)$(if $(ONLY), --only $(ONLY))

# the 7 um record of tests/cases, built apart and checked in DRC, LVS and its cell rows
case: $(INSTALLED)
	$(MAKE) signoff RECORD=$(CASE_RECORD) BUILD=$(CASE_BUILD) CELLS_DIR=$(CASE_BUILD)/cells ONLY=drc,lvs,spec

clean:
	rm -rf build
