# zinnia-tiler flow. `make` builds the default slice with all its views and a
# one-page sign-off report; `make test` runs the tests (leaf, column, array, top).
ROWS  ?= 2
COLS  ?= 2
STYLE ?= nmos
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
TCLSH ?= tclsh

TOP := zt_$(ROWS)x$(COLS)_$(STYLE)

.PHONY: all signoff compile test hand cds corners mc sdr_ideal sdr_ideal_short milestone check sizes mim clean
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

# each size of the spec's sizes (SIZES="RxC ..." to choose) in every built
# style, all views, through the full DRC deck, both LVS tools and the leaf
# LVS, with its MIM area against the kit's MIM.gR: a table with each step's
# wall time and a verdict per size, build/sizes/sizes.md (not in CI: 484 s
# on 2 cores at 08bbf35, README "Sizes and the kit's MIM budget")
sizes:
	$(TCLSH) scripts/sizes.tcl $(SIZES)

# the MIM area of each size (netlist views, no layout; seconds) against the
# kit's MIM.gR, as CI's leaf.mim_area_of_each_size_against_mim_gr holds it
mim:
	$(TCLSH) scripts/mim_budget.tcl

# the spec table against its milestone record
milestone:
	$(TCLSH) scripts/milestone.tcl check

check:
	$(TCLSH) scripts/check.tcl build/$(TOP)/signoff/results

test:
	$(TCLSH) tests/run.tcl $(LEVEL)

clean:
	rm -rf build runs
