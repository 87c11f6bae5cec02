# uluquad build, benches and sign-off

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/uluquad.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

FREQ ?= 20e6
CORNER ?= tt
TEMP ?=

.PHONY: all netlist rtl build layout lvs pex picture lock wake psr mc stab start test signoff pending clean check-args

all: build

build: netlist rtl layout build/lvs/uq_chain.spice

# NETLISTS
netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.ends' $@ || { echo "xschem gave no subcircuit for $*"; cat build/xschem/$*.log; rm -f $@; exit 1; }

# SEQUENCER
rtl: build/rtl/uq_seq.vvp

build/rtl/uq_seq.vvp: rtl/uq_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CHAIN_LEAVES := uq_ota uq_ota_tune uq_buf uq_zcd_dummy

layout: build/layout/uq_chain.gds

build/layout/uq_chain.gds: layout/uq_chain.tcl spice/uq_section.sp spice/uq_chain.sp $(CHAIN_LEAVES:%=build/xschem/%.spice)
	@rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@grep -q '^chain size' build/layout.log || { tail -20 build/layout.log; exit 1; }

# The schematic that LVS compares: the leaf netlists under the two
# hand-written levels, with no ideal element.
build/lvs/uq_chain.spice: spice/uq_section.sp spice/uq_chain.sp $(CHAIN_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build/lvs
	cat $(CHAIN_LEAVES:%=build/xschem/%.spice) spice/uq_section.sp spice/uq_chain.sp >$@
	@! grep -qiE '^[bcefghilrv][a-z0-9_]* ' $@ || { echo "ideal element in $@"; rm -f $@; exit 1; }

lvs pex: build/layout/uq_chain.gds build/lvs/uq_chain.spice
	signoff extract signoff/uq_chain.toml uq_chain

picture: doc/uq_chain.png

doc/uq_chain.png: build/layout/uq_chain.gds layout/picture.py
	klayout -zz -rd gds=build/layout/uq_chain.gds -rd png=$@ -r layout/picture.py

# BENCHES
# One bench at one corner, e.g. make lock FREQ=20e6 CORNER=ss TEMP=-40.
check-args:
	@$(PYTHON) -m uluquad.args --freq '$(FREQ)' --corner '$(CORNER)' --temp '$(TEMP)'

TEMP_AT = $(if $(strip $(TEMP)),--at temp=$(TEMP))

lock wake psr mc: build check-args
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at freq=$(FREQ) $(TEMP_AT) --schematic

# stab and start cover 12 to 30 MHz in one run, so they take no FREQ
stab start: build check-args
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(TEMP_AT) --schematic

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: build
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
