PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
TCLSH ?= tclsh
XSCHEM ?= xschem
MAGIC ?= magic
SIGNOFF ?= signoff

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DESIGN := design/tile.tcl
TOOL := $(wildcard tool/*.tcl)

CELLS := tr_regs tr_comp
BENCHES := regs trip zeroing settle lock

# The kit's files that the device tables come from
COMBINED := $(PDK_ROOT)/$(PDK)/libs.tech/combined
MODELS := $(COMBINED)/sky130.lib.spice $(COMBINED)/continuous/models_fet.spice \
    $(wildcard $(COMBINED)/continuous/parameters_fet_*.spice) $(wildcard $(COMBINED)/corners/*.spice)

.PHONY: all schematics layouts benches tables sizing design excerpt check-tables time-lookups bench-tables views test check check-sizing mc comparator-table clean
.DELETE_ON_ERROR:

all: schematics layouts benches tables sizing

# SCHEMATICS
schematics: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.sch build/xschem/%.sym &: $(DESIGN) $(TOOL)
	$(TCLSH) tool/kuslope.tcl schematic $*

# xschem in batch wants a HOME with a .xschem folder, and undo in memory when several start at once.
# The kit's xschemrc finds its symbols through PDK_ROOT, and top_is_subckt writes the .subckt line
# in the symbol's pin order.
build/xschem/%.spice: build/xschem/%.sch build/xschem/%.sym
	mkdir -p build/home/.xschem
	HOME=$(CURDIR)/build/home PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem -N $*.spice $<
	grep -q '^\.subckt $* ' $@

# Committed copies of the emitted schematics and symbols
views: $(CELLS:%=build/xschem/%.sch) $(CELLS:%=build/xschem/%.sym)
	cp $^ xschem/

# LAYOUTS
layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/common.tcl $(DESIGN) tool/design.tcl
	mkdir -p build/gds build/mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@

# BENCHES
benches: $(BENCHES:%=build/benches/%.sp) $(BENCHES:%=build/benches/%.events)

build/benches/%.sp build/benches/%.events &: benches/%.sp.in $(DESIGN) $(TOOL)
	$(TCLSH) tool/kuslope.tcl bench $*

# The settle bench is the trip deck over more REF cycles
build/benches/settle.sp build/benches/settle.events &: benches/trip.sp.in $(DESIGN) $(TOOL)
	$(TCLSH) tool/kuslope.tcl bench settle

# DEVICE TABLES
# Five corners run at once, one ngspice thread each, in build/tables/run/CORNER
tables: build/tables/stamp

build/tables/stamp: tool/tables.sp.in tool/tables.tcl $(MODELS)
	$(TCLSH) tool/kuslope.tcl tables
	touch $@

# SIZING
# The result is committed as design/tile.tcl, which every view is built from; make design
# copies a fresh result there, and sign-off checks that the two agree
sizing: build/design/tile.tcl

build/design/tile.tcl build/design/sizing.txt &: design/spec.tcl design/tr_comp_extracted.tcl tool/sizing.tcl tool/comparator.tcl tool/bias.tcl tool/extracted.tcl tool/tables.tcl tool/design.tcl build/tables/stamp
	$(TCLSH) tool/kuslope.tcl size >/dev/null

design: build/design/tile.tcl
	cp $< $(DESIGN)

# Committed table of the drawn tr_comp's delays, trips and wiring, from signoff runs of the
# trip bench on the schematic and the extracted cell; the sizing step reads it
comparator-table: build/gds/tr_comp.gds build/xschem/tr_comp.spice build/benches/trip.sp build/benches/trip.events
	$(TCLSH) tool/kuslope.tcl comparator-table -signoff $(SIGNOFF)

# Committed excerpt for the unit tests, written from the built tables
excerpt: build/tables/stamp
	$(TCLSH) tool/kuslope.tcl excerpt

check-tables: build/tables/stamp
	$(TCLSH) tool/kuslope.tcl compare

time-lookups: build/tables/stamp
	$(TCLSH) tool/kuslope.tcl lookups

# Wall time and peak memory of the table build, of sizing and of the lookups,
# three runs each; not part of CI
bench-tables:
	$(TCLSH) tool/bench_tables.tcl

# TESTS AND SIGN-OFF
test:
	$(TCLSH) tests/all.tcl

check: all
	@echo "== tests at $$(date +%T)"
	$(TCLSH) tests/all.tcl
	@echo "== signoff at $$(date +%T)"
	$(SIGNOFF) run signoff/kuslope.toml

# PREDICTION AGAINST NGSPICE
# Lock CTRL and master current of the sizing procs against the regs bench at the
# locked corners, or on the 45-point grid with GRID=1
GRID ?= 0

check-sizing: build/tables/stamp $(CELLS:%=build/gds/%.gds) build/benches/regs.sp build/benches/regs.events
	$(TCLSH) tool/kuslope.tcl check-sizing -grid $(GRID) -signoff $(SIGNOFF)
	$(TCLSH) tool/kuslope.tcl check-comparator

# MISMATCH BEYOND CI
# The trip bench's Monte Carlo on the extracted tr_comp at the corners of widest spread;
# signoff sim exits non-zero on a missed row, so both corners run before the status counts
N ?= 40
mc: all
	status=0; for corner in ss_cold_low ff_cold_high; do \
	    $(SIGNOFF) sim signoff/kuslope.toml trip --corner $$corner --samples $(N) || status=1; \
	done; exit $$status

clean:
	rm -rf build
