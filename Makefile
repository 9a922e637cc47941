# ----------------------------------------------------------------------------------------------
# Makefile -- HUNRX build, check and records
# ----------------------------------------------------------------------------------------------
LEAVES   := lna tank mixer tia bias
DRAWN    := lna tank
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
GDS      := $(DRAWN:%=build/gds/%.gds)
MERGED   := $(DRAWN:%=build/extracted/%_merged.spice)
PYTHON   ?= python3
RUN      ?= build/signoff/hunrx
RECORDS  := doc/records
MODEL    := $(RUN)/spec/model

.PHONY: all netlist layout extract conv-tt test unit signoff clean plots p1db records gateres
.DELETE_ON_ERROR:
all: netlist conv-tt

# ---- netlists: xschem in batch (HOME needs a .xschem folder; CI runs with an empty HOME) -------
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xhome/.xschem build/xschem
	HOME=$(abspath build/xhome) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@$(PYTHON) tests/check_netlist.py $@ $*

# ---- layouts: Magic in batch, each script writes build/gds/CELL.gds -----------------------------
layout: $(GDS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/gds/$*.log; exit 1; }

# ---- extraction: Magic's, a device a finger, then each device's fingers as one ---------------
# signoff/CELL.toml names no `extracted`, so `signoff extract` there writes Magic's own netlist;
# signoff/hunrx.toml simulates the merged ones
extract: $(MERGED)

$(DRAWN:%=build/extracted/%.spice): build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice
	signoff extract signoff/$*.toml $*

build/extracted/%_merged.spice: build/extracted/%.spice layout/merge.py
	$(PYTHON) layout/merge.py $< $@

# ---- check ------------------------------------------------------------------------------------
conv-tt: netlist layout extract
	signoff sim signoff/hunrx.toml conv --corner tt

unit: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist layout extract
	signoff run signoff/lna.toml
	signoff run signoff/tank.toml
	signoff run signoff/hunrx.toml

test: unit signoff

clean:
	rm -rf build

# ---- records: longer than CI; results committed in doc/records ---------------------------------
# input 1 dB compression at tt, band 0 (run 9); --samples 0 and --at band/edge keep conv's other
# rows from adding 14 band edges and 4 samples at each power.  Exit 1 is expected: the top
# powers miss the gain rows' 24 dB floor; doc/p1db.py fails on any run without figures.
P1DB_VA := 0.004472,0.007953,0.01414,0.01998,0.02515,0.03552,0.04472,0.06317,0.07953,0.1123,0.1414
p1db: netlist layout extract
	signoff sim signoff/hunrx.toml conv --corner tt --samples 0 --at band=0 --at edge=0 \
	  --at va=$(P1DB_VA) -j 3 --out build/signoff/run9p1db || [ $$? -eq 1 ]
	$(PYTHON) doc/p1db.py build/signoff/run9p1db $(RECORDS)/p1db.csv

# from the model runs of a whole `signoff run` (RUN): cascade IIP3 across each band, two tones
# through the model and on transistors, power by block, the LNA's NF across each band
records:
	$(PYTHON) model/records.py iip3 $(MODEL)/tt $(RECORDS)/iip3_tt.csv
	$(PYTHON) model/records.py iip3 $(MODEL)/ss_hot $(RECORDS)/iip3_ss_hot.csv
	$(PYTHON) model/records.py twotone $(MODEL)/tt $(RECORDS)/twotone_tt.csv
	$(PYTHON) model/records.py twotone-tr $(MODEL)/tt $(RECORDS)/twotone_tr_tt.csv
	$(PYTHON) model/records.py power $(MODEL)/tt $(RECORDS)/power_tt.csv
	for c in tt ss_hot ss_cold ff_cold ss_hot_low; do \
	  sed '1s|in [^,]*/spec/model|in $(MODEL)|' $(MODEL)/$$c/model_nf.csv > $(RECORDS)/nf_$$c.csv && \
	  sed '1s|in [^,]*/spec/model|in $(MODEL)|' $(MODEL)/$$c/model_bands.csv \
	    > $(RECORDS)/bands_$$c.csv || exit 1; done

# lnanoise at ss_hot and ss_hot_low with the gate networks counted in layout/lna.tcl in series
# with each gate of the LNA's schematic, against the schematic alone (the tank extracted)
gateres: netlist layout extract
	$(PYTHON) benches/gateres.py build/gateres $(RECORDS)/gateres.csv

# the datasheet's PNGs (doc/plots.py needs matplotlib) and the layouts' ($PYTHON_EXE has klayout)
plots: layout
	$(PYTHON) doc/plots.py $(RUN)
	$(PYTHON_EXE) layout/png.py build/gds/lna.gds doc/lna_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/tank.gds doc/tank_layout.png
