# HUNRX -- build and check.
#   make          netlist every leaf, draw lna and tank, then run the receiver's
#                 conversion bench at the typical corner (signoff sim ... conv --corner tt)
#   make test     what CI runs: netlists, layouts, the project's own tests, then `signoff run`
#                 whole on signoff/lna.toml, signoff/tank.toml and signoff/hunrx.toml
#   make layout   the drawn leaves' GDS from their Magic scripts (build/gds/CELL.gds)
#   make netlist  the leaves' netlists only (build/xschem/LEAF.spice)
LEAVES   := lna tank mixer tia bias
DRAWN    := lna tank
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
GDS      := $(DRAWN:%=build/gds/%.gds)
PYTHON   ?= python3

.PHONY: all netlist layout conv-tt test unit signoff clean plots
all: netlist conv-tt

netlist: $(NETLISTS)

# xschem in batch; HOME must hold a .xschem folder (CI runs with an empty HOME)
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xhome/.xschem build/xschem
	HOME=$(abspath build/xhome) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@$(PYTHON) tests/check_netlist.py $@ $*

layout: $(GDS)

# Magic in batch with the kit's rc file; each script writes build/gds/CELL.gds
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/gds/$*.log; exit 1; }

conv-tt: netlist layout
	signoff sim signoff/hunrx.toml conv --corner tt

unit: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run signoff/lna.toml
	signoff run signoff/tank.toml
	signoff run signoff/hunrx.toml

test: unit signoff

clean:
	rm -rf build

# the datasheet's PNGs from the last `signoff run` (doc/plots.py; needs matplotlib) and the
# layouts' from their GDS (layout/png.py; needs the klayout module, which $PYTHON_EXE has)
plots: layout
	$(PYTHON) doc/plots.py build/signoff/hunrx
	$(PYTHON_EXE) layout/png.py build/gds/lna.gds doc/lna_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/tank.gds doc/tank_layout.png
