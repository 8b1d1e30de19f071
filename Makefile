# ----------------------------------------------------------------------------
# Makefile  Netlists, layouts, sign-off and tests
# ----------------------------------------------------------------------------

PYTHON   ?= python3
BUILD    := build
NETLISTS := $(BUILD)/netlist
LAYOUTS  := $(BUILD)/gds

# xschem needs a .xschem folder in HOME, so it runs with one of its own
XHOME    := $(abspath $(BUILD)/xschem-home)
XSCHEM   := HOME=$(XHOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
            --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory'

SYMBOLS  := $(basename $(notdir $(wildcard xschem/*.sym)))
CELLS    := $(shell $(PYTHON) -c 'from layoutkit.library import CELLS; print(*CELLS)')
NETLIST_FILES := $(CELLS:%=$(NETLISTS)/%.spice)

.PHONY: all netlists layouts centroids pictures signoff signoff-primitives signoff-integrator test unit clean

all: signoff

# ---- Netlists ---------------------------------------------------------------

netlists: $(NETLIST_FILES)

$(NETLISTS)/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p $(NETLISTS) $(XHOME)/.xschem
	$(XSCHEM) -o $(abspath $(NETLISTS)) -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# ---- Layouts ----------------------------------------------------------------

layouts: $(NETLIST_FILES)
	$(PYTHON) -m layoutkit.library $(NETLISTS) $(LAYOUTS)

# every matched pair of device groups must share one centroid on the GDS
centroids: layouts
	$(PYTHON) -m layoutkit.checks.centroid $(CELLS:%=$(LAYOUTS)/%.gds)

# datasheet pictures, committed with this rule as their generator
PICTURES := pair_p3 mirror_n2 ring_mirror_p1 dnw_pair_n1
pictures: layouts
	$(PYTHON) -m layoutkit.render doc/figures $(PICTURES:%=$(LAYOUTS)/%.gds)

# ---- Sign-off ---------------------------------------------------------------

# Both runs share the cores, so they start together.
signoff: centroids
	$(MAKE) -j2 signoff-primitives signoff-integrator

signoff-primitives:
	signoff run signoff/primitives.toml

signoff-integrator:
	signoff run signoff/integrator.toml

# ---- Tests ------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

test: unit
	$(MAKE) all

clean:
	rm -rf $(BUILD) spec
