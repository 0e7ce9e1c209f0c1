# DRAWN CELLS
# Magic stays at its prompt after a script error, so it reads /dev/null to quit, and
# the GDS is removed first so that a failed run leaves none behind.

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := sar10_comparator sar10_srlatch
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

.PHONY: layout rules symmetry images
all: layout
test: rules symmetry
layout: $(LAYOUTS)

# Magic's own DRC must report a total of zero errors, and a log without the total fails too.
build/gds/%.gds: layout/%.tcl layout/sar10_procs.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > $(@D)/$*.log 2>&1
	@grep -q '^wrote .*$*.gds' $(@D)/$*.log && test -f $@ || { cat $(@D)/$*.log; echo "magic wrote no $@"; rm -f $@; exit 1; }
	@count=$$(sed -n 's/^magic drc total: \([0-9][0-9]*\)$$/\1/p' $(@D)/$*.log); \
	  if [ -z "$$count" ]; then echo "magic reported no DRC total in $(@D)/$*.log"; rm -f $@; exit 1; fi; \
	  if [ "$$count" != 0 ]; then grep '^magic drc' $(@D)/$*.log; echo "magic drc: $$count errors in $*"; rm -f $@; exit 1; fi

build/gds/sar10_comparator.gds: $(COMPARATOR_SIZES)

# OWN RULE CHECKS
rules: $(LAYOUTS)
	PYTHONPATH=python $(PYTHON) -m sar10_layout.latchup $(LAYOUTS)
	PYTHONPATH=python $(PYTHON) -m sar10_layout.wide_space $(LAYOUTS)

# EXTRACTED BALANCE
symmetry: build/gds/sar10_comparator.gds build/netlist/sar10_comparator.spice
	signoff extract signoff/sar10_comparator.toml sar10_comparator
	PYTHONPATH=python $(PYTHON) -m sar10_layout.symmetry build/extracted/sar10_comparator.spice

# README PICTURES
images: $(LAYOUTS)
	@mkdir -p doc/img
	for cell in $(DRAWN); do \
	  klayout -zz -r layout/snapshot.py -rd gds=build/gds/$$cell.gds -rd png=doc/img/$$cell.png || exit 1; \
	done
