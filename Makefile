# coiboot build and check targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := sampler cdac cdac_driver comparator phase_gen
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists logic clean

all: netlists logic

# LEAF NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem $<
	@test -s $@

clean:
	rm -rf build

# SAR LOGIC FOR D_COSIM
logic: build/rtl/coiboot_sar.vvp

build/rtl/coiboot_sar.vvp: rtl/coiboot_sar.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<
