# zinnia-tiler flow. `make` builds the default slice with all its views and a
# one-page sign-off report; `make test` runs the tests (leaf, column, array, top).
ROWS  ?= 2
COLS  ?= 2
STYLE ?= nmos
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
TCLSH ?= tclsh

TOP := zt_$(ROWS)x$(COLS)_$(STYLE)

.PHONY: all signoff compile test hand check clean
all: signoff

compile:
	$(TCLSH) compile.tcl $(ROWS) $(COLS) $(STYLE)

signoff:
	$(TCLSH) scripts/signoff.tcl $(ROWS) $(COLS) $(STYLE)

hand:
	$(TCLSH) hand/hand.tcl

check:
	$(TCLSH) scripts/check.tcl build/$(TOP)/signoff/results

test:
	$(TCLSH) tests/run.tcl $(LEVEL)

clean:
	rm -rf build runs
