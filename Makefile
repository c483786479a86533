KIT ?= sky130
CELLS = th_tswitch th_plain th_stack
BUILD = build/$(KIT)
MAGICRC_sky130 = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGICRC_sg13g2 = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGICRC = $(MAGICRC_$(KIT))

.PHONY: all size netlist layout signoff junction-check test char bench-sizer clean
.DELETE_ON_ERROR:

all: netlist layout

size: $(BUILD)/sizer/sizes.tcl $(BUILD)/sizes.tcl

$(BUILD)/sizer/sizes.tcl: sizing/th_$(KIT).tcl char/$(KIT).tcl bin/size maktee/*.tcl
	tclsh bin/size $< $@

$(BUILD)/sizes.tcl: $(BUILD)/sizer/sizes.tcl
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

# droop and leakage rows again on the rc extraction with the dummies' zeroed junctions filled in
junction-check: netlist layout
	tclsh bin/junction_check th_$(KIT)

test:
	tclsh tests/run.tcl

# device tables, committed; JOBS is the number of parallel ngspice runs
JOBS ?= 2

char:
	tclsh bin/characterise sky130 -jobs $(JOBS)
	tclsh bin/characterise sg13g2 -jobs $(JOBS)

# the sizer's time against an ngspice search for the same unit finger, one run
bench-sizer:
	tclsh bin/bench_sizer $(KIT)

clean:
	rm -rf build
