CELLS := nelpad_bias nelpad_input_stage nelpad_parallel_path nelpad_followers nelpad_output_stage nelpad_pad_network
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/nelpad.toml

.PHONY: all netlist check test signoff pending clean

all: netlist
	signoff sim $(CONFIG) function --corner tt

netlist: $(NETLISTS)

# Each cell is netlisted alone, as a subcircuit with the port order of its symbol.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/netlist $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

test:
	python3 -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

signoff: netlist
	signoff run $(CONFIG)

check: netlist pending test signoff

clean:
	rm -rf build
