PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CONFIG := signoff/dunlin.toml
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS := csa_ota zp_network reset_switch deboost_ota bias test_array
DRAWN := csa_ota zp_network reset_switch
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
BENCHES := $(shell $(PYTHON) -c 'import tomllib; print(" ".join(b["name"] for b in tomllib.load(open("$(CONFIG)", "rb"))["bench"]))')
CORNERS := typical slow fast
CORNER ?= typical

.PHONY: all deps sch rtl gds layout pex pictures bench channel model logic long flow plots test signoff clean

all: sch rtl gds

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# NETLISTS
# build/sch/subckt holds the same netlists with their .subckt line, for configurations that include them
sch: $(BLOCKS:%=build/sch/%.spice) $(BLOCKS:%=build/sch/subckt/%.spice)

build/sch/%.spice: xschem/%.sch
	@mkdir -p build/sch $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/sch --tcl 'set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -n 'IS MISSING' $@

build/sch/subckt/%.spice: xschem/%.sch
	@mkdir -p build/sch/subckt $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/sch/subckt --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# LAYOUT
# Each drawn block is one Magic script; rhigh_layers.py adds the implant and EXTBlock layers that
# Magic leaves out of rhigh. DRC and LVS are the sign-off command's.
gds: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/rhigh_layers.py
	@mkdir -p build/gds
	@rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ || { cat build/gds/$*.log; echo "magic wrote no GDS for $*"; exit 1; }
	@# Magic goes on after a Tcl error in a generator and writes an empty cell, so its log is read
	@! grep -n -i -E 'error|wrong # args' build/gds/$*.log || { rm -f $@; echo "magic reported errors for $*, see build/gds/$*.log"; exit 1; }
	$(PYTHON_EXE) layout/rhigh_layers.py $@

layout: sch gds
	for block in $(DRAWN); do signoff run signoff/$$block.toml --only drc || exit 1; done

# csa_ota is simulated from Magic's netlist with each transistor's fingers merged: signoff extract
# writes Magic's own when csa_ota_netlist is empty, and merge_fingers.py writes the one that the
# configurations name. The last line runs the match of all three blocks and writes their netlists.
pex: sch gds build/extracted/csa_ota.merged.spice
	signoff extract $(CONFIG) $(DRAWN)

build/extracted/csa_ota.merged.spice: build/gds/csa_ota.gds build/sch/csa_ota.spice layout/merge_fingers.py
	signoff extract $(CONFIG) csa_ota -D csa_ota_netlist= --to build/extracted/magic
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/csa_ota.spice $@

# PICTURES OF THE DRAWN BLOCKS FOR THE DATASHEET (committed)
pictures: gds
	@mkdir -p doc/pictures
	for block in $(DRAWN); do klayout -zz -r layout/picture.py -rd gds=build/gds/$$block.gds -rd png=doc/pictures/$$block.png || exit 1; done

# SEQUENCER FOR D_COSIM
rtl: build/rtl/dunlin_seq.vvp

build/rtl/dunlin_seq.vvp: rtl/dunlin_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ONE BENCH AT ONE CORNER
bench: sch rtl gds build/extracted/csa_ota.merged.spice
	@test -n "$(B)" || { echo "give a bench: make bench B=NAME [CORNER=typical|slow|fast]"; exit 2; }
	@echo " $(BENCHES) " | grep -q " $(B) " || { echo "unknown bench '$(B)'; benches: $(BENCHES)"; exit 2; }
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2; }
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

# THE WHOLE CHANNEL AT TYPICAL
channel: sch rtl gds build/extracted/csa_ota.merged.spice
	signoff sim $(CONFIG) frames --corner typical

# REAL-NUMBER MODEL, FROM THE BLOCKS AT ONE CORNER
model: sch gds build/extracted/csa_ota.merged.spice
	signoff sim $(CONFIG) model --corner $(CORNER)

# LONG MODEL RECORDS: INL OVER 64 AMPLITUDES AND NOISE OVER 1,000 FRAMES AT EVERY CORNER (committed)
long: sch gds build/extracted/csa_ota.merged.spice
	signoff sim $(CONFIG) model --corner typical,slow,fast --out build/long
	$(PYTHON) model/long.py build/long/spec/model doc/model_long.md

# SEQUENCER BENCH AND RESET TEST AROUND THE MODEL
logic: sch gds build/extracted/csa_ota.merged.spice
	signoff sim $(CONFIG) logic

# SEQUENCER THROUGH THE STOCK OPENROAD FLOW, INTO build/flow
flow:
	$(PYTHON) flow/flow.py

# DATASHEET PLOTS FROM THE LAST SIGN-OFF RUN (committed)
plots:
	$(PYTHON) doc/plots.py build/signoff/dunlin doc/plots

test:
	$(PYTHON) -m pytest -q tests

signoff: sch rtl gds build/extracted/csa_ota.merged.spice
	signoff run $(CONFIG)

clean:
	rm -rf build
