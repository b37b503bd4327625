# coiboot build and check targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := sampler cdac cdac_driver comparator phase_gen
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists logic clean setup test ramp signoff generate crossings sfdr-reltol layout layout-png model-records plots flow

all: netlists logic layout

# LEAF NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem $<
	@test -s $@

clean:
	rm -rf build

# SAMPLER LAYOUT
# Magic reads the script from standard input's end, so it exits after a Tcl
# error; the script deletes the old GDS first, so a failed run leaves none.
layout: build/layout/sampler.gds

build/layout/sampler.gds: layout/sampler.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sampler.tcl < /dev/null
	@test -s $@

# SAR LOGIC FOR D_COSIM
logic: build/rtl/coiboot_sar.vvp

build/rtl/coiboot_sar.vvp: rtl/coiboot_sar.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# SAR LOGIC THROUGH THE OPENROAD FLOW
flow:
	tclsh flow/flow.tcl build/flow

# SET-UP, TESTS AND THE MAIN JOB
setup:
	@bash tools/setup.sh

test: setup
	tclsh tests/all.tcl

ramp: setup all
	signoff sim signoff/coiboot.toml ramp --corner tt --out build/ramp
	@cat build/ramp/spec/ramp/tt/command.log

signoff: setup all
	signoff run signoff/sampler.toml
	signoff run signoff/coiboot.toml

# GENERATED SOURCES
# Only the regular array and the sfdr stand-in's code table are typed out by
# scripts; every other schematic and deck is edited as it stands.
generate:
	tclsh xschem/cdac_gen.tcl
	tclsh tools/sfdr_codes.tcl

# RECORDS OUTSIDE CI
# Each block's shortest bench at the crossings of the ranges, into doc/crossings.md.
crossings: setup all
	tclsh tools/crossings.tcl

# The sfdr bench at reltol 1e-4 and 1e-5, into doc/sfdr_reltol.md.
sfdr-reltol: setup all
	tclsh tools/sfdr_reltol.tcl tt

# The drawn sampler as a small PNG for the docs.
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py

# MODEL RECORDS
# The model fitted at tt, then a long spectrum and a ramp histogram from it,
# nominal and with seed 7's mismatch and offset.
model-records: setup all
	signoff sim signoff/coiboot.toml model --corner tt --out build/model/fit
	tclsh model/long.tcl build/model/fit/spec/model/tt/params.txt build/model/nominal 0 > build/model/nominal.txt
	cat build/model/nominal.txt
	tclsh model/long.tcl build/model/fit/spec/model/tt/params.txt build/model/seed7 7 > build/model/seed7.txt
	cat build/model/seed7.txt

# DATASHEET PLOTS
# Ron and the sampled spectrum from runs of their own at every corner; the
# model's curves from make model-records.
plots: setup all
	signoff sim signoff/coiboot.toml ron --out build/plots/ron
	signoff sim signoff/coiboot.toml ron --schematic --out build/plots/ron_schematic
	signoff sim signoff/coiboot.toml sfdr --out build/plots/sfdr
	tclsh tools/plots.tcl
