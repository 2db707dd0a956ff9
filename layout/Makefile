LAYOUT_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT ?= $(abspath $(LAYOUT_DIR)/..)
LAYOUT_BUILD ?= $(PROJECT_ROOT)/build/layout
MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := ct_core ct_amp_input

.PHONY: layout pictures

layout: $(CELLS:%=$(LAYOUT_BUILD)/%.gds)

# pictures for the datasheet, from the built layouts
pictures: layout
	for cell in $(CELLS); do \
	  $(PYTHON_EXE) $(LAYOUT_DIR)/png.py $(LAYOUT_BUILD)/$$cell.gds $(PROJECT_ROOT)/doc/$$cell.png || exit 1; done

$(LAYOUT_BUILD)/%.gds: $(LAYOUT_DIR)/%.tcl $(LAYOUT_DIR)/draw.tcl
	@test -f "$(MAGICRC)" || { echo "no magicrc at $(MAGICRC)" >&2; exit 1; }
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $@
	@echo "magic $(notdir $<) -> $@"
	@cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $*.log 2>&1 \
	  || { cat $*.log >&2; echo "magic failed on $<" >&2; rm -f $@; exit 1; }
	@test -f $@ || { cat $(LAYOUT_BUILD)/$*.log >&2; echo "magic wrote no $@" >&2; exit 1; }
