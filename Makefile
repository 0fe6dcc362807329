# Surga build and verification

CELLS := coupling vga_stage cga peakdet storage limgm askdet comparator bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/surga.toml
PYTHON ?= python3

export PDK := ihp-sg13g2

.PHONY: all netlists typical test signoff pending clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and a memory undo buffer when many start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

typical: netlists
	signoff sim $(CONFIG) bits --corner tt
	signoff sim $(CONFIG) regulation --corner tt --at amp_mv=5

test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

signoff: netlists
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
