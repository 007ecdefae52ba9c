# gm/ID tables (architecture, section 3.1): one ngspice run per device, corner, temperature
# and L, each its own target, so that `make -j` shares the cores among them. The top
# Makefile includes this file; `make tables` builds every table of the lists below.
#
#   make -j2 tables TABLE_CORNERS="tt ss ff sf fs" TABLE_TEMPS="-40 27 85"

TABLE_DEVICES ?= sg13_hv_nmos sg13_hv_pmos
TABLE_CORNERS ?= tt
TABLE_TEMPS   ?= 27
# L in um, as the lookup reads them (tool/lib/gmid.tcl holds the one list).
TABLE_LENGTHS_sg13_hv_nmos := $(shell tclsh tool/abs lengths sg13_hv_nmos)
TABLE_LENGTHS_sg13_hv_pmos := $(shell tclsh tool/abs lengths sg13_hv_pmos)
ifeq ($(strip $(TABLE_LENGTHS_sg13_hv_nmos)),)
$(error tool/abs lengths gave no L grid)
endif
GMID_DIR := build/gmid

# build/gmid/DEV/CORNER_TEMP/L<L>/table.tsv for every device, corner, temperature and L.
TABLE_FILES := $(foreach d,$(TABLE_DEVICES),$(foreach c,$(TABLE_CORNERS),$(foreach t,$(TABLE_TEMPS),\
	$(foreach l,$(TABLE_LENGTHS_$(d)),$(GMID_DIR)/$(d)/$(c)_$(t)/L$(l)/table.tsv))))

.PHONY: tables
tables: $(TABLE_FILES)

# The arguments of `tool/abs table` from a table's stem DEV/CORNER_TEMP/L<L>:
# sg13_hv_nmos/tt_-40/L0.45 -> sg13_hv_nmos tt -40 0.45
gmid_table_args = $(word 1,$(subst /, ,$(1))) $(subst _, ,$(word 2,$(subst /, ,$(1)))) \
	$(patsubst L%,%,$(word 3,$(subst /, ,$(1))))

# A table depends on the kit's models, not on the tool's code: after a change to the deck
# (gmid.tcl bumps its format, and the lookup then refuses old tables) remove build/gmid.
$(GMID_DIR)/%/table.tsv:
	tool/abs table $(call gmid_table_args,$*)
