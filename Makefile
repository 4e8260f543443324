# zinnia-tiler flow. `make` builds the default slice with all its views and a
# one-page sign-off report; `make test` runs the tests (leaf, column, array, top).
ROWS  ?= 2
COLS  ?= 2
STYLE ?= nmos
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
TCLSH ?= tclsh

TOP := zt_$(ROWS)x$(COLS)_$(STYLE)

.PHONY: all signoff compile test hand cds corners mc sdr_ideal sdr_ideal_short milestone check clean
all: signoff

compile:
	$(TCLSH) compile.tcl $(ROWS) $(COLS) $(STYLE)

signoff:
	$(TCLSH) scripts/signoff.tcl $(ROWS) $(COLS) $(STYLE)

# hand analysis of every row, the headroom grid, the sampling forms, the milestone table
hand:
	$(TCLSH) hand/hand.tcl

# the CDS read benches (read, INL, droop, noise) on the slice's schematic
cds:
	$(TCLSH) scripts/cds.tcl $(ROWS) $(COLS) $(STYLE)

# every bench over the spec's full grid (5 MOS corners x 3 supplies x 3
# temperatures) on the slice's schematic, all cores: build/corners/<top>/grid.md
corners:
	$(TCLSH) scripts/corners.tcl $(ROWS) $(COLS) $(STYLE)

# the Monte Carlo (offset, INL, droop over mismatch) at the rows' corners,
# the offset row's seeds_full seeds (SEEDS= to change): build/mc/<top>/mc.md
mc:
	$(TCLSH) scripts/mc.tcl $(ROWS) $(COLS) $(STYLE) $(SEEDS)

# the ideal-threshold switch bench against the sampling-time forms: the full
# sweep (every style, x 0.01..0.1, eps, several A/f/tTR sets) and CI's short form
sdr_ideal:
	$(TCLSH) scripts/sdr_ideal.tcl full
sdr_ideal_short:
	$(TCLSH) scripts/sdr_ideal.tcl short

# the spec table against its milestone record
milestone:
	$(TCLSH) scripts/milestone.tcl check

check:
	$(TCLSH) scripts/check.tcl build/$(TOP)/signoff/results

test:
	$(TCLSH) tests/run.tcl $(LEVEL)

clean:
	rm -rf build runs
