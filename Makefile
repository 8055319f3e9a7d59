CELLS := nelpad_bias nelpad_input_stage nelpad_parallel_path nelpad_followers nelpad_output_stage nelpad_pad_network nelpad_supply_good
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/nelpad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
PYTHON_EXE ?= python3
# The pinned packages of requirements.txt, in a virtual environment of the project's own; the user's Python is left untouched.
VENV := build/venv
VENV_PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlist layout venv pictures check test signoff pending blocks headroom mismatch crossings supply-ramp-long model-map datasheet clean

# The function bench simulates the drawn cells from their layouts, so both the netlists and the layouts come first.
all: netlist layout
	signoff sim $(CONFIG) function --corner tt

netlist: $(NETLISTS)

# Each cell is netlisted alone, as a subcircuit with the port order of its symbol.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/netlist $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Each drawn cell is one Magic Tcl script, run in build/layout so that the cells it writes stay there.
layout: $(LAYOUTS)

# The old cell is removed first, since Magic would load it and draw over it.
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null
	@test -s $@ || { echo "magic wrote no layout for $*"; exit 1; }

# Layout pictures for the documents, from the GDS that the extraction writes; committed under doc/.
pictures: netlist layout
	for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell && \
	  $(PYTHON_EXE) tools/render_layout.py build/extracted/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

# Made once, and made anew when requirements.txt changes (its copy in the venv is the stamp). The old venv is removed
# first, so that python3 is the machine's, not the old venv's.
venv: $(VENV)/requirements.txt

$(VENV)/requirements.txt: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check --no-input -r requirements.txt
	cp requirements.txt $@

# The venv's python3 comes first on PATH, for the tests and for the post scripts and command benches that signoff runs
# as python3 -m nelpad.... Any exit of pytest but 0 fails, its 5 (no test collected) too.
test check model-map datasheet supply-ramp-long: export PATH := $(VENV_PATH)

test: venv
	python3 -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

# Design benches, outside CI: each block at typical, the headroom deck at every corner, and mismatch runs.
BLOCK_BENCHES := blk_bias blk_input_stage blk_parallel_path blk_followers blk_output_stage blk_pad_network

blocks: netlist
	for bench in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --schematic || exit 1; done

headroom: netlist layout
	signoff sim $(CONFIG) headroom --corner tt,slow,fast --out build/headroom/extracted
	signoff sim $(CONFIG) headroom --corner tt,slow,fast --schematic --out build/headroom/schematic

# Every configuration is run whole, and a failure of one does not hide the others.
signoff: netlist layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: venv netlist layout pending test signoff

# The 1 ms supply ramp outside CI, at every corner.
supply-ramp-long: venv netlist layout
	signoff sim $(CONFIG) supply_ramp_long --corner tt,slow,fast -j 3 --out build/supply-ramp-long

# Mismatch outside CI: offset, X against the rails, Iq and power, from the schematics.
mismatch: netlist
	signoff sim $(CONFIG) mismatch --corner tt --samples 400 --seed 1 -j 8 --schematic
	signoff sim $(CONFIG) mismatch --corner slow --samples 100 --seed 1 -j 8 --schematic
	signoff sim $(CONFIG) mismatch --corner fast --samples 100 --seed 1 -j 8 --schematic

# Crossings outside CI: each block's shortest bench, the function, loop-gain and step benches at every crossing of benches/crossings.toml.
crossings: netlist
	@status=0; for bench in function loopgain step $(BLOCK_BENCHES); do signoff sim benches/crossings.toml $$bench || status=1; done; exit $$status

# Model against transistors outside CI: the model bench and the peaking map from 1 pF to 10 nF at every corner.
# One call takes all corners, since each call empties its run folder.
CORNERS := tt,slow,fast

model-map: venv netlist layout
	signoff sim $(CONFIG) model peaking_map --corner $(CORNERS) -j 8 --out build/model-map
	python3 tools/model_map.py build/model-map doc

# Datasheet outside CI: its benches at every corner, a mismatch run on the schematics, the curves, then the tables
# from these runs and from the sign-off report of this commit (make check first).
DATASHEET_BENCHES := power psrr noise step_curves slew settling recovery disabled
CORNER_DIRS = $(foreach corner,tt slow fast,build/datasheet/spec/$(1)/$(corner))

datasheet: model-map
	@test -s build/signoff/nelpad/report.json || { echo "no sign-off report: run make check first"; exit 1; }
	signoff sim $(CONFIG) $(DATASHEET_BENCHES) --corner $(CORNERS) -j 8 --out build/datasheet
	signoff sim $(CONFIG) mismatch --corner tt --samples 200 --seed 1 -j 8 --schematic --out build/datasheet-mismatch
	python3 tools/datasheet_curves.py doc --step $(call CORNER_DIRS,step_curves) \
	  --psrr $(call CORNER_DIRS,psrr) --noise $(call CORNER_DIRS,noise) \
	  --model $(foreach corner,tt slow fast,build/model-map/spec/model/$(corner))
	python3 tools/datasheet.py --report build/signoff/nelpad --runs build/datasheet \
	  --mismatch build/datasheet-mismatch --map doc/model_map.json doc/datasheet.md

clean:
	rm -rf build
