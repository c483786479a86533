KIT ?= sky130
CELLS = th_tswitch th_plain th_stack
BUILD = build/$(KIT)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all size netlist layout signoff test clean
.DELETE_ON_ERROR:

all: netlist layout

size: $(BUILD)/sizes.tcl

$(BUILD)/sizes.tcl: sizing/hand_$(KIT).tcl
	mkdir -p $(BUILD)
	cp $< $@

netlist: $(CELLS:%=$(BUILD)/spice/%.spice)

$(BUILD)/spice/%.spice: cells/%.spice cells/th_phases.spice $(BUILD)/sizes.tcl bin/netlist maktee/*.tcl
	tclsh bin/netlist $(BUILD)/sizes.tcl $@ $< cells/th_phases.spice

layout: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/block.tcl layout/$(KIT).tcl layout/common.tcl $(BUILD)/sizes.tcl $(BUILD)/spice/%.spice
	mkdir -p $(BUILD)/gds
	cd $(BUILD)/gds && CELL=$* SIZES=$(CURDIR)/$(BUILD)/sizes.tcl NETLIST=$(CURDIR)/$(BUILD)/spice/$*.spice \
		GDS=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/block.tcl < /dev/null

signoff: netlist layout
	signoff run signoff/th_$(KIT).toml

test:
	tclsh tests/run.tcl

clean:
	rm -rf build
