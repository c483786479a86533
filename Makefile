KIT ?= sky130
CELLS = th_tswitch th_plain th_stack
BUILD = build/$(KIT)
SPECIFICATION = sizing/th_$(KIT).tcl
MAGICRC_sky130 = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGICRC_sg13g2 = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGICRC = $(MAGICRC_$(KIT))
BUILT = $(BUILD)/sizes.tcl $(CELLS:%=$(BUILD)/spice/%.spice) $(CELLS:%=$(BUILD)/gds/%.gds) $(CELLS:%=$(BUILD)/lef/%.lef)

# goals that draw the layout, whose PDK is checked before the first step
DRAWING = $(filter all layout signoff junction-check crossings $(BUILD)/gds/% $(BUILD)/lef/%,$(or $(MAKECMDGOALS),all))

.PHONY: all size netlist layout signoff junction-check test char bench-sizer clean packages plot-packages build-check datasheet
.DELETE_ON_ERROR:

all: netlist layout

size: $(BUILD)/sizer/sizes.tcl $(BUILD)/sizes.tcl

# a refused specification also removes the block built from the one before
$(BUILD)/sizer/sizes.tcl: $(SPECIFICATION) char/$(KIT).tcl bin/size maktee/*.tcl | build-check
	tclsh bin/kit_check $(KIT) $< && tclsh bin/size $< $@ || { rm -f $(BUILT); \
		echo "make: $< is refused, so $(BUILD)/sizes.tcl and the netlists and layouts built from it are removed" >&2; exit 1; }

$(BUILD)/sizes.tcl: $(BUILD)/sizer/sizes.tcl | build-check
	mkdir -p $(BUILD)
	cp $< $@

netlist: $(CELLS:%=$(BUILD)/spice/%.spice)

$(BUILD)/spice/%.spice: cells/%.spice cells/th_phases.spice $(BUILD)/sizes.tcl bin/netlist maktee/*.tcl | build-check
	tclsh bin/netlist $(BUILD)/sizes.tcl $@ $< cells/th_phases.spice

layout: $(CELLS:%=$(BUILD)/gds/%.gds) $(CELLS:%=$(BUILD)/lef/%.lef)

# one Magic run writes both views of a block
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: layout/block.tcl layout/$(KIT).tcl layout/common.tcl $(BUILD)/sizes.tcl $(BUILD)/spice/%.spice | build-check
	mkdir -p $(BUILD)/gds $(BUILD)/lef
	cd $(BUILD)/gds && CELL=$* SIZES=$(CURDIR)/$(BUILD)/sizes.tcl NETLIST=$(CURDIR)/$(BUILD)/spice/$*.spice \
		GDS=$(CURDIR)/$(BUILD)/gds/$*.gds LEF=$(CURDIR)/$(BUILD)/lef/$*.lef \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/block.tcl < /dev/null

# runs before the first step, so that a wrong kit or a missing PDK writes nothing
build-check:
	@tclsh bin/kit_check $(KIT) $(wildcard $(BUILD)/sizer/sizes.tcl $(BUILD)/sizes.tcl)
ifneq ($(DRAWING),)
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set, and the $(KIT) layout is drawn with the PDK under it" >&2; exit 1; }
	@test -r "$(MAGICRC)" || { echo "make: PDK_ROOT=$(PDK_ROOT) holds no $(KIT) PDK for Magic ($(MAGICRC) is missing)" >&2; exit 1; }
endif

# distribution packages of the steps, installed when missing as .ci/run does
packages:
	@missing=; \
	command -v tclsh > /dev/null || missing=tcl; \
	echo 'exit [catch {package require math::fourier}]' | tclsh > /dev/null 2>&1 || missing="$${missing:+$$missing }tcllib"; \
	if [ -n "$$missing" ]; then \
		command -v apt-get > /dev/null || { echo "make: missing packages ($$missing), and there is no apt-get to install them" >&2; exit 1; }; \
		[ "$$(id -u)" = 0 ] || { echo "make: missing packages ($$missing), which only root can install (apt-get install $$missing)" >&2; exit 1; }; \
		echo "make: installing $$missing with apt-get"; \
		export DEBIAN_FRONTEND=noninteractive; \
		apt-get update -qq && apt-get install -y -qq $$missing > /dev/null || { echo "make: apt-get could not install $$missing" >&2; exit 1; }; \
		echo 'exit [catch {package require math::fourier}]' | tclsh > /dev/null 2>&1 || { echo "make: tclsh cannot load math::fourier after apt-get installed $$missing" >&2; exit 1; }; \
	fi

signoff: packages netlist layout
	signoff run signoff/th_$(KIT).toml

# droop and leakage rows again on the rc extraction with the dummies' zeroed junctions filled in
junction-check: netlist layout
	tclsh bin/junction_check th_$(KIT)

test: packages
	tclsh tests/run.tcl

# device tables, committed; JOBS is the number of parallel ngspice runs
JOBS ?= 2

char:
	tclsh bin/characterise sky130 -jobs $(JOBS)
	tclsh bin/characterise sg13g2 -jobs $(JOBS)

# the sizer's time against an ngspice search for the same unit finger, one run
bench-sizer:
	tclsh bin/bench_sizer $(KIT)

# the benches at the crossings of the operating range on the rc extraction, JOBS runs at a time
.PHONY: crossings
crossings: netlist layout
	tclsh bin/crossings $(KIT) -jobs $(JOBS)

# gnuplot for the datasheet's plots, installed when missing
plot-packages:
	@command -v gnuplot > /dev/null || { \
		command -v apt-get > /dev/null || { echo "make: gnuplot is missing, and there is no apt-get to install it" >&2; exit 1; }; \
		[ "$$(id -u)" = 0 ] || { echo "make: gnuplot is missing, which only root can install (apt-get install gnuplot-nox)" >&2; exit 1; }; \
		echo "make: installing gnuplot-nox with apt-get"; \
		export DEBIAN_FRONTEND=noninteractive; \
		apt-get update -qq && apt-get install -y -qq gnuplot-nox > /dev/null || { echo "make: apt-get could not install gnuplot-nox" >&2; exit 1; }; \
	}

# datasheet and plots from the sign-off run in build/signoff/th_KIT, which make signoff leaves
datasheet: packages plot-packages
	tclsh bin/datasheet $(KIT)

clean:
	rm -rf build
