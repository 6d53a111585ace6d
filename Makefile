PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CONFIG := signoff/dunlin.toml
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS := csa_ota zp_network reset_switch deboost_ota bias test_array
BENCHES := $(shell $(PYTHON) -c 'import tomllib; print(" ".join(b["name"] for b in tomllib.load(open("$(CONFIG)", "rb"))["bench"]))')
CORNERS := typical slow fast
CORNER ?= typical

.PHONY: all deps sch rtl bench channel test signoff clean

all: sch rtl

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# NETLISTS
sch: $(BLOCKS:%=build/sch/%.spice)

build/sch/%.spice: xschem/%.sch
	@mkdir -p build/sch $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/sch --tcl 'set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -n 'IS MISSING' $@

# SEQUENCER FOR D_COSIM
rtl: build/rtl/dunlin_seq.vvp

build/rtl/dunlin_seq.vvp: rtl/dunlin_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ONE BENCH AT ONE CORNER
bench: sch rtl
	@test -n "$(B)" || { echo "give a bench: make bench B=NAME [CORNER=typical|slow|fast]"; exit 2; }
	@echo " $(BENCHES) " | grep -q " $(B) " || { echo "unknown bench '$(B)'; benches: $(BENCHES)"; exit 2; }
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2; }
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

# THE WHOLE CHANNEL AT TYPICAL
channel: sch rtl
	signoff sim $(CONFIG) frames --corner typical

test:
	$(PYTHON) -m pytest -q tests

signoff: sch rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
