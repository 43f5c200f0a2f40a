# bonsize build

TCLSH    ?= tclsh
MAGIC    ?= magic
MAGICRC  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIZES    ?= design/sizes.tcl
SIZES6T  ?= design/sizes6t.tcl

# The project's Python, for the plots in doc/ and their tests
BONSIZE_PYTHON ?= python3
export BONSIZE_PYTHON

CELLS    := bitcell4t bitcell6t
BENCHES  := hold snm read_current write disturb hold6t snm6t write6t
PACKAGE  := $(wildcard bonsize/*.tcl)

NETLISTS := $(CELLS:%=build/netlist/%.spice)
TABLES   := build/leakage/done
SIGMA4   := build/sigma4/hold.tcl build/sigma4/disturb.tcl
LAYOUTS  := $(CELLS:%=build/mag/%.mag)
DECKS    := $(BENCHES:%=build/benches/%.sp)

.PHONY: all netlists layouts benches leakage sigma4 test signoff python plots clean

all: netlists layouts benches leakage sigma4

netlists: $(NETLISTS)
layouts: $(LAYOUTS)
benches: $(DECKS)
leakage: $(TABLES)
sigma4: $(SIGMA4)

# Fill the schematic sizes
build/netlist/%.spice: cells/%.spice $(SIZES) $(PACKAGE)
	BONSIZE_SIZES=$(SIZES) $(TCLSH) bin/bonsize fill $< $@

# Fill the 6T cell from its own parameter file
build/netlist/bitcell6t.spice: cells/bitcell6t.spice $(SIZES6T) $(PACKAGE)
	BONSIZE_SIZES6T=$(SIZES6T) $(TCLSH) bin/bonsize fill --cell bitcell6t $< $@

# Fill vneg into the benches and leave vdd to signoff
build/benches/%.sp: benches/%.sp $(SIZES) $(PACKAGE)
	BONSIZE_SIZES=$(SIZES) $(TCLSH) bin/bonsize fill $< $@ vdd

# Characterise the chosen access and latch devices at the 45 cell conditions
$(TABLES): $(SIZES) $(PACKAGE)
	BONSIZE_SIZES=$(SIZES) $(TCLSH) bin/bonsize characterise --tables build/leakage
	@touch $@

# Solve the four-sigma points of hold and hold with the column in use from the tables
build/sigma4/hold.tcl: $(TABLES) $(SIZES) $(PACKAGE)
	BONSIZE_SIZES=$(SIZES) $(TCLSH) bin/bonsize sigma4 hold --out $@

# Search the four-sigma point of read disturb on the schematic
build/sigma4/disturb.tcl: benches/disturb.sp cells/bitcell4t.spice $(SIZES) $(PACKAGE)
	BONSIZE_SIZES=$(SIZES) $(TCLSH) bin/bonsize sigma4 disturb --out $@

# Draw a leaf cell in Magic batch mode, writing its .mag and GDS
build/mag/%.mag: cells/%.tcl layout/draw.tcl layout/shapes.tcl $(SIZES) $(PACKAGE)
	@mkdir -p build/mag build/gds build/log
	BONSIZE_CELL=$* BONSIZE_SIZES=$(SIZES) BONSIZE_SIZES6T=$(SIZES6T) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl </dev/null >build/log/draw_$*.log 2>&1 \
		|| { cat build/log/draw_$*.log; exit 1; }
	@grep -q "bonsize: drew $*" build/log/draw_$*.log || { cat build/log/draw_$*.log; echo "make: Magic did not finish $*"; exit 1; }
	@test -s build/gds/$*.gds

build/mag/bitcell6t.mag: $(SIZES6T)

test:
	$(TCLSH) tests/all.tcl

# Name the project's Python
python:
	@echo $(BONSIZE_PYTHON)

# Draw the study's plots from the committed results
plots:
	$(BONSIZE_PYTHON) doc/front.py
	$(BONSIZE_PYTHON) doc/feasibility_map.py

signoff: all
	signoff run signoff/sram4t.toml

clean:
	rm -rf build
