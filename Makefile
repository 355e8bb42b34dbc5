PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
VENV = .venv
PYTHON = $(VENV)/bin/python
RECORD = sizing/cp_integrator.toml
CELLS = cp_tgate cp_caparray
SCHEMATICS = $(CELLS:%=cells/%.spice)
LAYOUTS = $(CELLS:%=build/gds/%.gds)

.PHONY: all setup netlist layout test model bench signoff clean

all: netlist layout test signoff

setup: $(PYTHON)

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# SCHEMATICS AND GENERATOR PARAMETERS
netlist: $(SCHEMATICS) build/sizing.tcl

$(SCHEMATICS) build/sizing.tcl &: $(RECORD) figpump/netlist.py figpump/sizing.py $(PYTHON)
	$(PYTHON) -m figpump netlist $(RECORD)

# LAYOUT
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl build/sizing.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/gds build/magic
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/magic/$*.log 2>&1 </dev/null \
		|| { tail -n 30 build/magic/$*.log; exit 1; }
	@test -s $@ || { tail -n 30 build/magic/$*.log; echo "magic wrote no $@"; exit 1; }

test: $(PYTHON) netlist layout
	$(PYTHON) -m pytest -q

model: $(PYTHON)
	$(PYTHON) -m figpump model table1
	$(PYTHON) -m figpump model table2
	$(PYTHON) -m figpump model design

bench: $(PYTHON)
	$(PYTHON) -m figpump bench behavioural --jobs 2

signoff: netlist layout
	signoff run signoff/cp_integrator.toml

clean:
	rm -rf build
