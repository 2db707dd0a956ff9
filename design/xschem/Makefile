# paths hold when run with -C and when included from the project root
XSCHEM_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT ?= $(abspath $(XSCHEM_DIR)/../..)
NETLIST_DIR ?= $(PROJECT_ROOT)/build/netlist

PYTHON ?= python3
XSCHEM ?= xschem
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

XSCHEM_SCHEMATICS := $(sort $(wildcard $(XSCHEM_DIR)/ct_*.sch))
XSCHEM_NETLISTS := $(patsubst $(XSCHEM_DIR)/%.sch,$(NETLIST_DIR)/%.spice,$(XSCHEM_SCHEMATICS))

.PHONY: netlists

netlists: $(XSCHEM_NETLISTS)
	@test -n "$(XSCHEM_NETLISTS)" || { echo "no ct_*.sch in $(XSCHEM_DIR) to netlist" >&2; exit 1; }

# top_is_subckt keeps the simulation format, junction areas included, and
# still writes a real .subckt line, which lvs_netlist would too but without
# the areas. Parallel runs need the undo buffer in memory, and xschem wants
# a ~/.xschem folder even under an empty HOME.
$(NETLIST_DIR)/%.spice: $(XSCHEM_DIR)/%.sch $(XSCHEM_DIR)/check_netlist.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "no xschemrc at $(XSCHEMRC)" >&2; exit 1; }
	@test -n "$$HOME" || { echo "HOME is not set" >&2; exit 1; }
	@mkdir -p "$$HOME/.xschem" "$(NETLIST_DIR)"
	@rm -f $@ $@.failed
	@echo "xschem $(notdir $<) -> $@"
	@$(XSCHEM) --rcfile $(XSCHEMRC) -n -s -q -x -o $(NETLIST_DIR) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< > $(NETLIST_DIR)/$*.log 2>&1 \
	  || { cat $(NETLIST_DIR)/$*.log >&2; echo "xschem failed on $<" >&2; \
	       if [ -f $@ ]; then mv $@ $@.failed; fi; exit 1; }
	@PYTHONDONTWRITEBYTECODE=1 $(PYTHON) $(XSCHEM_DIR)/check_netlist.py $< $@ \
	  || { if [ -f $@ ]; then mv $@ $@.failed; fi; exit 1; }
