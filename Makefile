# Receive slice: netlists, lane run and tests

PYTHON ?= python3
CORNER ?= tt_25c
# a drawing with a symbol beside it is a unit cell, netlisted inside the cells that place it
UNITS := $(basename $(notdir $(wildcard cells/*.sym)))
CELLS := $(filter-out $(UNITS),$(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

# xschem wants a writable ~/.xschem, which an empty HOME lacks
XSCHEM_HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)

.PHONY: all netlists channel lane model grid wake half logic flow wireload test unit signoff clean

all: netlists

netlists: $(NETLISTS)

# a cell's netlist holds the unit cells that it places, so every drawing and symbol is a prerequisite
$(NETLISTS): $(wildcard cells/*.sch cells/*.sym)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -q "IS MISSING" $@ || { echo "xschem found no symbol for a device of $<"; rm -f $@; exit 1; }

# The channel's SPICE and its plot are generated from channel/photodiode.toml and committed
channel:
	$(PYTHON) -m rx.channel spice
	$(PYTHON) -m rx.channel plot

# Margins with every wire load doubled (about 20,000 CPU s, three sims of JOBS runs each): doc/wireload.md and doc/wireload_scan.png
JOBS ?= 3
wireload: netlists
	$(PYTHON) tools/wireload.py run --jobs $(JOBS) --label "$(or $(LABEL),the working tree)"

lane: netlists
	$(PYTHON) benches/lane.py --corner $(CORNER)

# The statistical eye on block runs at CORNER and the training RTL closed around it
model: netlists
	$(PYTHON) benches/model.py --corner $(CORNER)

# The model's statistical eye over its code grid, from AC runs at CORNER
grid: netlists
	$(PYTHON) benches/model_grid.py --corner $(CORNER)

# Wake from idle on the model, with the front end's settling from the worst leaked trim at ff_105c
wake: netlists
	$(PYTHON) benches/model.py --corner ff_105c --wake

# 8 Gb/s in the model
half: netlists
	$(PYTHON) benches/model.py --corner $(CORNER) --rate 8g

logic: netlists
	$(PYTHON) benches/logic.py

# The logic through the kit's stock OpenROAD flow, routed, in build/flow
flow:
	$(PYTHON) flow/run.py

unit: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/rx.toml

# signoff's verdict decides, and the open items are printed whatever it is
test: unit
	@status=0; signoff run signoff/rx.toml || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
