# Surga build and verification

CELLS := coupling vga_stage cga peakdet storage limgm askdet comparator bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/surga.toml
PYTHON ?= python3

export PDK := ihp-sg13g2

.PHONY: all netlists layout extracted typical test signoff pending crossings clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and a memory undo buffer when many start at once.
# Parallel unit devices are merged into m = count, one model evaluation each, for simulation
# and LVS; the layout script reads the unit netlist in build/xschem/units.
build/xschem/%.spice: xschem/%.sch xschem/merge_parallel.py
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }
	@mkdir -p build/xschem/units
	cp $@ build/xschem/units/$*.spice
	$(PYTHON) xschem/merge_parallel.py $@ || { rm -f $@; exit 1; }

# Core layout: Magic draws peakdet, storage and limgm, then the resistors get the implant marks it leaves out
LAYOUT_CELLS := peakdet storage limgm
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/core.tcl layout/marks.py $(LAYOUT_CELLS:%=build/xschem/%.spice)
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/magic.log 2>&1 || { tail -20 build/magic.log; exit 1; }
	@for cell in $(LAYOUT_CELLS); do test -s build/layout/$$cell.gds || { echo "no layout of $$cell"; tail -20 build/magic.log; exit 1; }; done
	$${PYTHON_EXE:-python3} layout/marks.py $(LAYOUTS)

# The receiver's testbenches simulate the drawn peak detector from Magic's extraction of its
# layout with the parallel fingers and units merged into m = count, one model evaluation each
extracted: build/extracted/peakdet.spice

build/extracted/%.spice: build/layout/%.gds layout/extract.tcl layout/extracted.py build/xschem/%.spice
	@mkdir -p build/extracted
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/extracted/$*.log 2>&1 \
	  && test -s build/extracted/$*.magic.spice || { tail -20 build/extracted/$*.log; exit 1; }
	$(PYTHON) layout/extracted.py build/extracted/$*.magic.spice build/xschem/$*.spice $@

typical: netlists layout extracted
	signoff sim $(CONFIG) bits --corner tt
	signoff sim $(CONFIG) regulation --corner tt --at amp_mv=5

# The drawn core's configuration runs beside the receiver's, so that its serial steps (DRC, LVS,
# extraction, four block runs) fill cores the receiver's runs leave free; its log follows the receiver's
SIGNOFF ?= signoff

test: netlists layout extracted
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	start=$$(date +%s); \
	( $(SIGNOFF) run signoff/core.toml; status=$$?; \
	  echo "signoff run signoff/core.toml took $$(( $$(date +%s) - start )) s"; exit $$status ) \
	  > build/core-signoff.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG); receiver=$$?; \
	echo "signoff run $(CONFIG) took $$(( $$(date +%s) - start )) s"; \
	wait $$core; drawn=$$?; \
	echo "signoff run signoff/core.toml:"; cat build/core-signoff.log; \
	test $$receiver -eq 0 && test $$drawn -eq 0
	@$(MAKE) --no-print-directory pending

signoff: netlists layout extracted
	signoff run $(CONFIG)
	signoff run signoff/core.toml

# Block benches at the crossings the locked corners leave out, outside CI (make -j2 crossings)
CROSSING_CORNERS := slow_cold_bcs fast_hot_low fast_hot_low_wcs fast_cold_wcs slow_hot_high_bcs
BLOCK_BENCHES := peakdet limgm limgm_carrier askdet comparator bias vga_stage cga stability vga
CROSSING_LOGS := $(foreach bench,$(BLOCK_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))

crossings: $(CROSSING_LOGS)
	$(PYTHON) crossings/report.py build/crossings doc/crossings.rst

build/crossings/%.log: $(NETLISTS)
	@mkdir -p build/crossings
	@test -s build/crossings/commit || git rev-parse --short HEAD > build/crossings/commit
	signoff sim crossings/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --out build/crossings/$* > $@ 2>&1 || echo "$*: run failed" >> $@

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
