# analogbiassizer: size, draw and sign off the SiPM front-end channel on IHP SG13G2.
#   make        tables, sizing, schematic, benches and layout, then `signoff run`
#   make test   the project's tests (tcltest), closing with "N passed, N failed"
SHELL := /bin/bash
.DELETE_ON_ERROR:

# ngspice finds the kit's models through its .spiceinit only with PDK set so
export PDK := ihp-sg13g2
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif

ABS := tclsh tool/abs
TOOL := tool/abs $(wildcard tool/lib/*.tcl)
BLOCK_SRC := $(TOOL) $(wildcard tool/blocks/input_stage*.tcl)

.PHONY: all build size schematic benches layout signoff test clean
all: signoff

include mk/tables.mk

build: size schematic benches layout

# Sizing writes the committed sizes.tcl and sizing.md; the stamp keeps make from
# rerunning it when only their time stamps moved.
size: build/stamp/size_input_stage
build/stamp/size_input_stage: $(TABLE_FILES) specs/input_stage.tcl $(BLOCK_SRC)
	@mkdir -p $(@D)
	$(ABS) size input_stage
	@touch $@

schematic: build/netlist/input_stage.spice
build/netlist/input_stage.spice: build/stamp/size_input_stage $(BLOCK_SRC)
	$(ABS) schematic input_stage

benches: build/benches/zin.spice
build/benches/zin.spice: build/stamp/size_input_stage specs/input_stage.tcl $(BLOCK_SRC)
	$(ABS) benches input_stage

layout: build/gds/input_stage.gds
build/gds/input_stage.gds: build/stamp/size_input_stage $(BLOCK_SRC)
	$(ABS) layout input_stage

# The project's sign-off: only SIGNOFF PASS on the last line is signed off.
signoff: build
	signoff run signoff/sipm_afe.toml

test: build
	tclsh tests/all.tcl

clean:
	rm -rf build
