PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON ?= python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SEGMENT_COUNT := $(shell sed -n 's/^set seg(count)[[:space:]]*\([0-9]*\).*/\1/p' layout/params.tcl)
SEGMENT_CELLS = $(if $(SEGMENT_COUNT),$(addprefix vga_seg,$(shell seq 1 $(SEGMENT_COUNT))))
CELLS = vga_core vga_bias vga_wta $(SEGMENT_CELLS)
LAYOUTS = $(CELLS:%=build/layout/%.mag)

.PHONY: all layout netlist views tables test signoff clean

all: netlist layout

# LAYOUT
layout: $(LAYOUTS)

# Magic exits 0 after a Tcl error in the script, so the old view is removed
# first and the log is searched for the error
define run_magic
mkdir -p build/layout
rm -f $@
$(MAGIC) $< > $(@:.mag=.log) 2>&1 || { tail -20 $(@:.mag=.log); exit 1; }
! grep -n "^Error" $(@:.mag=.log)
test -s $@
endef

build/layout/%.mag: layout/%.tcl layout/params.tcl layout/lib.tcl
	$(run_magic)

# every segment is drawn by one script, which takes its number from SEGMENT
build/layout/vga_seg%.mag: export SEGMENT = $*
build/layout/vga_seg%.mag: layout/vga_seg.tcl layout/params.tcl layout/lib.tcl
	$(run_magic)

# VIEWS FROM THE SIZING
# hyadb writes every netlist, the xschem schematics and symbols,
# layout/params.tcl and the sizing report doc/sizing.txt from the design
# input. The committed views are held equal to these by signoff's rebuilt
# check.
DESIGN = designs/vga.toml

netlist:
	rm -rf build/views
	mkdir -p build
	$(PYTHON) -m hyadb.cli size $(DESIGN) --out build/views

# write the views over the committed ones after a change to the sizing
views:
	$(PYTHON) -m hyadb.cli size $(DESIGN)

# DEVICE TABLES
# Outside CI: every sweep, noise run, mismatch sample and legal-size scan
# takes some minutes on two workers.
JOBS ?= 2

tables:
	$(PYTHON) -m hyadb.tables --jobs $(JOBS)

# CHECKS
# The tests run as two shards at once, one for each of CI's two cores. The
# files below hold about half of the ngspice time between them.
SLOW_TESTS = tests/test_predict.py tests/test_crossings.py tests/test_stability.py tests/test_tables.py

test:
	mkdir -p build
	$(PYTHON) -m pytest -q -p no:cacheprovider $(SLOW_TESTS) > build/test-slow.log 2>&1 & slow=$$!; \
	$(PYTHON) -m pytest -q -p no:cacheprovider $(addprefix --ignore=,$(SLOW_TESTS)); fast=$$?; \
	wait $$slow; slow_status=$$?; \
	echo "== $(SLOW_TESTS)"; cat build/test-slow.log; \
	test $$fast -eq 0 && test $$slow_status -eq 0

signoff: all
	signoff run signoff/vga.toml

clean:
	rm -rf build
