PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set)
endif
ifeq ($(strip $(PDK)),)
$(error PDK is not set)
endif
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := injector comparator monostable
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
CONFIGS := signoff/pixel.toml signoff/primitives.toml

.PHONY: all build netlists layouts signoff test pytest model clean

all: build signoff

build: netlists layouts

netlists: $(NETLISTS)

layouts: $(LAYOUTS) build/primitives/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# xschem exits without a netlist when HOME has no .xschem
.SECONDEXPANSION:
build/netlist/%.spice: blocks/$$*/$$*.sch
	mkdir -p $(@D) $(HOME)/.xschem
	cd $(@D) && xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) $(CURDIR)/$<
	test -s $@

build/gds/injector.gds: blocks/injector/layout.py $(wildcard primitives/*.py)
	PYTHONPATH=$(CURDIR) $(PYTHON) blocks/injector/layout.py

build/gds/comparator.gds: blocks/comparator/layout.py $(wildcard primitives/*.py)
	PYTHONPATH=$(CURDIR) $(PYTHON) blocks/comparator/layout.py

build/gds/monostable.gds: blocks/monostable/layout.py $(wildcard primitives/*.py)
	PYTHONPATH=$(CURDIR) $(PYTHON) blocks/monostable/layout.py

# test cells of the primitives, one GDS each
build/primitives/.done: $(wildcard tests/cases/primitives/*.py) $(wildcard primitives/*.py) blocks/injector/layout.py
	$(PYTHON) tests/cases/primitives/layout.py
	touch $@

signoff: build $(VENV)/.done
	@for config in $(CONFIGS); do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || exit 1; \
	done

pytest: $(VENV)/.done
	$(PY) -m pytest -q

model: $(VENV)/.done
	$(PY) blocks/pixel/model.py $(MODEL_ARGS)

test: build pytest signoff

clean:
	rm -rf build
