# Drawn core, built by Magic from the layout scripts

MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/gds/tramp_core.gds
LAYOUT_LOG := build/gds/tramp_core.log
LAYOUT_SOURCES := $(wildcard layout/*.tcl)

# Magic in batch exits with status 0 after a Tcl error and then waits on its console, so it
# reads /dev/null and the rule judges the log and the GDS instead.
$(LAYOUT_GDS): $(LAYOUT_SOURCES) mk/layout.mk
	@mkdir -p $(dir $@)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/tramp_core.tcl < /dev/null > $(LAYOUT_LOG) 2>&1 \
		|| { echo "layout: Magic failed, see $(LAYOUT_LOG)"; exit 1; }
	@if grep -q '^Error' $(LAYOUT_LOG); then \
		grep '^Error' $(LAYOUT_LOG); rm -f $@; echo "layout: the layout script stopped, see $(LAYOUT_LOG)"; exit 1; fi
	@test -s $@ || { echo "layout: Magic wrote no $@, see $(LAYOUT_LOG)"; exit 1; }

.PHONY: layout
layout: $(LAYOUT_GDS)
