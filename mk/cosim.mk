# SAR LOGIC FOR D_COSIM
# vlnggen names its library after the first source that ends in .v and leaves the name empty when
# there is none, so the wrapper is linked in as sar10_cosim.v to give the library its name.

VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
COSIM_SOURCES := cosim/sar10_cosim.sv rtl/sar10_logic.sv
COSIM_WORK := build/cosim/work

.PHONY: cosim
all: cosim
cosim: build/cosim/sar10_cosim.so

build/cosim/sar10_cosim.so: $(COSIM_SOURCES) mk/cosim.mk
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	ln -s $(CURDIR)/cosim/sar10_cosim.sv $(COSIM_WORK)/sar10_cosim.v
	cd $(COSIM_WORK) && ngspice -b $(VLNGGEN) -- -j 2 -Wall --top-module sar10_cosim \
	  sar10_cosim.v $(CURDIR)/rtl/sar10_logic.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(COSIM_WORK)/sar10_cosim.so || { cat $(COSIM_WORK)/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(COSIM_WORK)/sar10_cosim.so $@
