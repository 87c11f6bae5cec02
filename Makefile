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

# Make puts command-line variables into every recipe's environment, and iverilog
# takes TEMP as its scratch folder, so the bench arguments stay out of it.
unexport FREQ CORNER TEMP

all: build

# SET-UP
# The Python packages that the measurement code and the tests import.
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

.PHONY: all setup netlist rtl build layout lvs pex picture lock wake psr mc preset stab start crossings records wake-records retry-records supply-records ifgap-record test signoff pending clean check-args

build: setup netlist rtl layout build/lvs/uq_chain.spice build/extracted/uq_chain_merged.spice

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

lvs pex: build/extracted/uq_chain_merged.spice

build/extracted/uq_chain.spice: build/layout/uq_chain.gds build/lvs/uq_chain.spice
	signoff extract signoff/uq_chain.toml uq_chain

# The whole-circuit benches simulate the extraction with its unit transistors
# merged into fingers, which keeps a lock run near the schematic's CPU time.
build/extracted/uq_chain_merged.spice: build/extracted/uq_chain.spice layout/merge_units.py
	$(PYTHON) layout/merge_units.py $< $@

picture: doc/uq_chain.png

doc/uq_chain.png: build/layout/uq_chain.gds layout/picture.py
	klayout -zz -rd gds=build/layout/uq_chain.gds -rd png=$@ -r layout/picture.py

# BENCHES
# One bench at one corner, e.g. make lock FREQ=20e6 CORNER=ss TEMP=-40.
check-args: setup
	@$(PYTHON) -m uluquad.args --freq '$(FREQ)' --corner '$(CORNER)' --temp '$(TEMP)'

TEMP_AT = $(if $(strip $(TEMP)),--at temp=$(TEMP))

# The corner's own temperature (or TEMP) and supplies, so that rows at other
# supplies and temperatures add no runs to the one asked for.
lock wake psr mc preset: build check-args
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at freq=$(FREQ) $$($(PYTHON) -m uluquad.args --freq '$(FREQ)' --corner '$(CORNER)' --temp '$(TEMP)' --point)

# stab and start cover 12 to 30 MHz in one run, so they take no FREQ
stab start: build check-args
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(TEMP_AT)

# CROSSINGS
# Each case starts from its corner's own point, which the case's --at then
# moves. Runs outside the sign-off: slow process hot and fast process cold with the
# passives at the sign-off corner's extreme, fast and hot with both supplies at
# 1.71 V, and VDDA and VDDD 0.18 V apart. The sign-off itself judges balance and
# rejection at 85 C and 1.71 V at every process.
CROSSINGS := "ss --at temp=85" "ff --at temp=-40" "ff --at vdd=1.71 --at vddd=1.71" "ss --at vddd=1.89" "ff --at vddd=1.71"
# Passives against transistors: slow transistors with low resistors and
# capacitors at 85 C and 1.71 V, the corner ss_lowrc of the records
# configuration, where the reference current is highest.
LOWRC_BENCHES := lock preset psr
# stab runs on VDDA alone, so the supply splits leave it as at the corner.
STAB_CROSSINGS := "ss --at temp=85" "ff --at temp=-40"

crossings: build
	@mkdir -p build/crossings
	@for case in $(STAB_CROSSINGS); do \
	  out=build/crossings/stab-$$(echo $$case | tr -c 'a-z0-9.' '_'); \
	  echo "== stab --corner $$case"; \
	  signoff sim $(CONFIG) stab --corner $$case --samples 0 --out $$out | grep -v '^Not a sign-off' || exit 1; \
	done
	@for case in $(CROSSINGS); do \
	  corner=$${case%% *}; \
	  for bench in preset lock; do \
	    for freq in 12e6 30e6; do \
	      out=build/crossings/$$bench-$$(echo $$case $$freq | tr -c 'a-z0-9.' '_'); \
	      point=$$($(PYTHON) -m uluquad.args --freq $$freq --corner $$corner --point); \
	      echo "== $$bench --corner $$case --at freq=$$freq"; \
	      signoff sim $(CONFIG) $$bench --corner $$corner $$point $${case#* } --at freq=$$freq --samples 0 --out $$out | grep -v '^Not a sign-off' || exit 1; \
	    done; \
	  done; \
	done
	@for bench in $(LOWRC_BENCHES); do \
	  for freq in 12e6 30e6; do \
	    out=build/crossings/$$bench-ss_lowrc-$$freq; \
	    echo "== $$bench --corner ss_lowrc --at freq=$$freq"; \
	    signoff sim $(RECORDS) $$bench --corner ss_lowrc --at freq=$$freq --samples 0 --out $$out | grep -v '^Not a sign-off' || exit 1; \
	  done; \
	done

# RECORDS
# Whole-circuit runs too long for the sign-off. Each leaves its folder under
# build/records, and its figures go into the design review with the commit.
RECORDS := records/records.toml

records: wake-records amplitude-records retry-records supply-records ifgap-record

wake-records: build
	signoff sim $(RECORDS) wakeup --corner tt,ss --at freq=20e6 --samples 10 --out build/records/wake-20
	signoff sim $(RECORDS) wakeup --corner ss --at freq=30e6 --samples 10 --out build/records/wake-ss-30

# Lag at release at both ends of the preset range with 50 and 200 mVpp in
amplitude-records: build
	for vpp in 0.05 0.2; do \
	  signoff sim $(RECORDS) wakeup --corner ss --at freq=30e6 --at if_vpp=$$vpp --samples 10 --out build/records/wake-ss-30-$$vpp || exit 1; \
	  signoff sim $(RECORDS) wakeup --corner ff --at freq=12e6 --at if_vpp=$$vpp --samples 10 --out build/records/wake-ff-12-$$vpp || exit 1; \
	done

# Held at the VCTRL of 116 degrees (ff, 12 MHz) and of 575 degrees (ss, 30 MHz)
# through the first release, as the capture record's lag search finds them.
retry-records: build
	signoff sim $(RECORDS) retry --corner ff --at freq=12e6 --at v_hold=0.72 --at t_hold=3u --out build/records/retry-ff-12
	signoff sim $(RECORDS) retry --corner ss --at freq=30e6 --at v_hold=0.6647 --at t_hold=3u --out build/records/retry-ss-30

supply-records: build
	signoff sim $(RECORDS) ramp dip --corner tt --at freq=20e6 --out build/records/supply

ifgap-record: build
	signoff sim $(RECORDS) ifgap --corner ss --at freq=30e6 --at gap_length=120n --out build/records/ifgap-ss-30

# TESTS
test: setup
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: build
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
