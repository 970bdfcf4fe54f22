# ----------------------------------------------------------------------------
# Makefile : relay netlist, layout and abstract
# ----------------------------------------------------------------------------

PYTHON   ?= python3
MAGIC    ?= magic
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif

# Magic leaves with status 0 after a script error, so every run is judged
# by the file it should have written.
magic_run = rm -f $(2); $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(1) </dev/null >$(3) 2>&1; \
	test -s $(2) || { grep -i -B2 error $(3) | tail -20; exit 1; }

.PHONY: netlist layout lef picture

netlist:
	$(PYTHON) -c "from errtrip import netlist; netlist.write('data/size/relay.json','cells/relay.spice')"

layout: build/relay/relay.gds

build/relay/relay.gds: data/size/relay.json $(wildcard errtrip/*.py errtrip/tech/*.py)
	$(PYTHON) -m errtrip.cli draw --sizing data/size/relay.json --out $@

picture: build/relay/relay.gds
	$(PYTHON) -m errtrip.cli picture --gds $< --out doc/relay_layout.png

lef: build/lef/relay.lef

build/lef/relay.lef: layout/lef.tcl build/relay/relay.gds
	@mkdir -p $(@D)
	$(call magic_run,layout/lef.tcl,$@,build/lef/lef.log)

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

.PHONY: signoff test check-netlist datasheet check-views

# The committed netlist must be the one the sizing writes.
check-netlist:
	$(PYTHON) -c "from errtrip import netlist, sizing; import sys; \
	sys.exit(netlist.text(sizing.load('data/size/relay.json'), 'data/size/relay.json') != open('cells/relay.spice').read())" \
	|| { echo "cells/relay.spice is stale: run make netlist"; exit 1; }

signoff: check-netlist layout lef
	signoff run signoff/relay.toml

# Verilog model, datasheet and plot data from the last sign-off run
datasheet:
	$(PYTHON) -m errtrip.cli verilog --run build/signoff/relay --out verilog
	$(PYTHON) -m errtrip.cli datasheet --run build/signoff/relay --out doc

# The committed views must be those that the sign-off run regenerates. Plots
# are judged by the data written beside them, not by their pixels.
VIEWS = verilog doc/relay.rst 'doc/plots/*.csv'

check-views: datasheet
	@stale=$$(git status --porcelain -- $(VIEWS)) || exit 1; \
	test -z "$$stale" || { echo "$$stale"; echo "views are stale: run make signoff datasheet and commit them"; exit 1; }

test: check-netlist layout lef
	$(PYTHON) -m pytest -q -m "not after_signoff" tests
	signoff run signoff/relay.toml
	$(MAKE) check-views
	$(PYTHON) -m pytest -q -m after_signoff tests
