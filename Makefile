# SiPM front-end channel
SHELL := /bin/bash
.DELETE_ON_ERROR:

# ngspice reads the kit's .spiceinit only with PDK set to the kit's name.
export PDK := ihp-sg13g2
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif

# Run a job on every core unless the caller gives a job count
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(shell nproc)
endif

ABS := tclsh tool/abs
TOOL := tool/abs $(wildcard tool/lib/*.tcl)
BLOCK_SRC := $(TOOL) $(wildcard tool/blocks/input_stage*.tcl)
REF_SRC := $(TOOL) $(wildcard tool/blocks/bias_ref*.tcl)

.PHONY: all build search size schematic benches layout kitdev signoff test clean
all: signoff

include mk/tables.mk

build: size schematic benches layout

# Tables of the kit's pnpMPA and rppd, from direct ngspice runs
KITDEV := build/kitdev/pnpMPA.tcl build/kitdev/rppd.tcl
kitdev: $(KITDEV)
build/kitdev/%.tcl: tool/abs tool/lib/kitdev.tcl tool/lib/ngspice.tcl
	$(ABS) kitdev $*

# Make a stamp in build/ the target, not the committed sizes.tcl and sizing.md, so that
# a checkout that moves their time stamps neither starts nor skips the sizing. The search
# reads the sizing equations and writes each candidate's schematic, and the size step
# writes the chosen sizes, so a change to that step alone reruns no search.
SEARCH_SRC := $(TOOL) $(addprefix tool/blocks/input_stage,.tcl _search.tcl _schematic.tcl)
search: build/stamp/search_input_stage
build/stamp/search_input_stage: $(TABLE_FILES) specs/input_stage.tcl $(SEARCH_SRC)
	@mkdir -p $(@D)
	$(ABS) search input_stage
	@touch $@

size: build/stamp/size_input_stage build/stamp/size_bias_ref
build/stamp/size_input_stage: build/stamp/search_input_stage specs/input_stage.tcl $(BLOCK_SRC)
	@mkdir -p $(@D)
	$(ABS) size input_stage
	@touch $@

# bias_ref's ib_out carries the input stage's IB/n, so its size step reads that stage's sizes.
build/stamp/size_bias_ref: $(KITDEV) $(TABLE_FILES) build/stamp/size_input_stage specs/bias_ref.tcl \
		signoff/sipm_afe.limits.toml $(TOOL) tool/blocks/bias_ref.tcl tool/blocks/bias_ref_mismatch.tcl
	@mkdir -p $(@D)
	$(ABS) size bias_ref
	@touch $@

schematic: build/netlist/input_stage.spice build/netlist/bias_ref.spice
build/netlist/input_stage.spice: build/stamp/size_input_stage $(BLOCK_SRC)
	$(ABS) schematic input_stage
build/netlist/bias_ref.spice: build/stamp/size_bias_ref $(REF_SRC)
	$(ABS) schematic bias_ref

# Each bench deck holds the block's .subckt, which xschem reads from the schematic.
benches: build/stamp/benches_input_stage build/stamp/benches_bias_ref
build/stamp/benches_input_stage: build/netlist/input_stage.spice specs/input_stage.tcl $(BLOCK_SRC)
	@mkdir -p $(@D)
	$(ABS) benches input_stage
	@touch $@
build/stamp/benches_bias_ref: build/netlist/bias_ref.spice build/stamp/size_input_stage specs/bias_ref.tcl $(REF_SRC)
	@mkdir -p $(@D)
	$(ABS) benches bias_ref
	@touch $@

layout: build/gds/input_stage.gds
build/gds/input_stage.gds: build/stamp/size_input_stage $(BLOCK_SRC)
	$(ABS) layout input_stage

# Sign off
signoff: build
	signoff run signoff/sipm_afe.toml

test: build
	tclsh tests/all.tcl

clean:
	rm -rf build
