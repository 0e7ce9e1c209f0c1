# Build everything from source: leaf netlists, the d_cosim logic library, the Python checks.

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := sar10_bootstrap sar10_cdac sar10_comparator sar10_srlatch
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all setup netlists test sine datasheet-runs clean
all: netlists

netlists: $(NETLISTS)

# The comparator's schematic is typed out by its generator from the sizes table, which
# the layout script reads too. The result stays committed, and make test compares it.
COMPARATOR_SIZES := xschem/sar10_comparator_sizes.txt
xschem/sar10_comparator.sch: xschem/gen_comparator.py $(COMPARATOR_SIZES)
	$(PYTHON) xschem/gen_comparator.py --table $(COMPARATOR_SIZES) --output $@

# xschem exits 0 on some failures, so the netlist is checked for its .subckt line.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/xschem-home/.xschem
	cd xschem && HOME=$(CURDIR)/build/xschem-home PDK=ihp-sg13g2 xschem --rcfile $(XSCHEM_RC) \
	  -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) -N $*.spice $*.sch > $(CURDIR)/$(@D)/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { cat $(@D)/$*.log; echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Python packages of the measurements and tests, from PyPI
setup:
	$(PYTHON) -m pip install --quiet -r python/requirements.txt

test: all
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

# Short transistor sine record at tt, about 80 minutes on one thread, so it stays out of all, test and CI
sine: all
	signoff sim benches/sine.toml adc_sine --corner tt --out build/sine

# Datasheet figures that no row holds, at every corner, outside CI
datasheet-runs: all
	signoff sim benches/datasheet.toml bootstrap_ron comparator_input comparator_decision --corner tt,ss,ff --out build/datasheet

clean:
	rm -rf build

-include mk/*.mk
