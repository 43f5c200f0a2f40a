# bonsize build

TCLSH    ?= tclsh
MAGIC    ?= magic
MAGICRC  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIZES    ?= design/sizes.tcl
CELLS    := bitcell4t
BENCHES  := hold snm write disturb
PACKAGE  := $(wildcard bonsize/*.tcl)

NETLISTS := $(CELLS:%=build/netlist/%.spice)
TABLES   := build/leakage/done
LAYOUTS  := $(CELLS:%=build/mag/%.mag)
DECKS    := $(BENCHES:%=build/benches/%.sp)

.PHONY: all netlists layouts benches leakage test signoff clean

all: netlists layouts benches leakage

netlists: $(NETLISTS)
layouts: $(LAYOUTS)
benches: $(DECKS)
leakage: $(TABLES)

# Fill the schematic sizes
build/netlist/%.spice: cells/%.spice $(SIZES) $(PACKAGE)
	BONSIZE_SIZES=$(SIZES) $(TCLSH) bin/bonsize fill $< $@

# Fill vneg into the benches and leave vdd to signoff
build/benches/%.sp: benches/%.sp $(SIZES) $(PACKAGE)
	BONSIZE_SIZES=$(SIZES) $(TCLSH) bin/bonsize fill $< $@ vdd

# Characterise the chosen access and latch devices at the 45 cell conditions
$(TABLES): $(SIZES) $(PACKAGE)
	BONSIZE_SIZES=$(SIZES) $(TCLSH) bin/bonsize characterise --tables build/leakage
	@touch $@

# Draw a leaf cell in Magic batch mode, writing its .mag and GDS
build/mag/%.mag: cells/%.tcl layout/draw.tcl $(SIZES) $(PACKAGE)
	@mkdir -p build/mag build/gds build/log
	BONSIZE_CELL=$* BONSIZE_SIZES=$(SIZES) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl </dev/null >build/log/draw_$*.log 2>&1 \
		|| { cat build/log/draw_$*.log; exit 1; }
	@grep -q "bonsize: drew $*" build/log/draw_$*.log || { cat build/log/draw_$*.log; echo "make: Magic did not finish $*"; exit 1; }
	@test -s build/gds/$*.gds

test:
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/sram4t.toml

clean:
	rm -rf build
