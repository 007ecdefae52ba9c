# gm/ID table targets

TABLE_DEVICES ?= sg13_hv_nmos sg13_hv_pmos
# Take corners, temperatures and L grids in um from tool/lib/gmid.tcl
ifeq ($(origin TABLE_CORNERS),undefined)
TABLE_CORNERS := $(shell tclsh tool/abs grid corners)
endif
ifeq ($(origin TABLE_TEMPS),undefined)
TABLE_TEMPS := $(shell tclsh tool/abs grid temps)
endif
TABLE_LENGTHS_sg13_hv_nmos := $(shell tclsh tool/abs grid lengths sg13_hv_nmos)
TABLE_LENGTHS_sg13_hv_pmos := $(shell tclsh tool/abs grid lengths sg13_hv_pmos)
ifeq ($(strip $(TABLE_CORNERS)),)
$(error tool/abs grid corners gave no corners)
endif
ifeq ($(strip $(TABLE_TEMPS)),)
$(error tool/abs grid temps gave no temperatures)
endif
ifeq ($(strip $(TABLE_LENGTHS_sg13_hv_nmos)),)
$(error tool/abs grid lengths gave no L grid)
endif
ifeq ($(strip $(TABLE_LENGTHS_sg13_hv_pmos)),)
$(error tool/abs grid lengths gave no L grid)
endif
GMID_DIR := build/gmid

# List every table file
TABLE_FILES := $(foreach d,$(TABLE_DEVICES),$(foreach c,$(TABLE_CORNERS),$(foreach t,$(TABLE_TEMPS),\
	$(foreach l,$(TABLE_LENGTHS_$(d)),$(GMID_DIR)/$(d)/$(c)_$(t)/L$(l)/table.bin))))

# Build every listed table, e.g. make -j2 tables, or some with
#   make -j2 tables TABLE_CORNERS=tt TABLE_TEMPS=27
.PHONY: tables
tables: $(TABLE_FILES)

# Split a stem into tool/abs table arguments
#   sg13_hv_nmos/tt_-40/L0.45 -> sg13_hv_nmos tt -40 0.45
gmid_table_args = $(word 1,$(subst /, ,$(1))) $(subst _, ,$(word 2,$(subst /, ,$(1)))) \
	$(patsubst L%,%,$(word 3,$(subst /, ,$(1))))

# Make each table its own target to let make -j spread the ngspice runs over the cores.
# Remove build/gmid after a change to the deck, because the rule has no prerequisites.
# The lookup refuses tables of an older format.
$(GMID_DIR)/%/table.bin:
	tool/abs table $(call gmid_table_args,$*)
