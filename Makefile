# Viodeg stage

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/viodeg.toml

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist schematics test pytest signoff pending sim trim sweep cm-sweep corners-extra floor clean

all: netlist

# netlist leaf cells
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	@echo "netlist $*"
	@rm -f $@
	@cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o $(CURDIR)/build/netlist $*.sch >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# leaf schematics from their drawing scripts
schematics:
	@for script in xschem/draw/gen_*.py; do echo "draw $$script"; $(PYTHON) $$script || exit 1; done

# measurement code tests
pytest:
	@echo "pytest: measurement code"
	$(PYTHON) -m pytest -q tests

# whole sign-off, then the open items
signoff: netlist
	@status=0; signoff run $(CONFIG) || status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

test: netlist pytest signoff

# stage ramp at typical, with its plot
sim: netlist
	signoff sim $(CONFIG) stage --corner tt --samples 0
	$(PYTHON) python/plot_stage.py build/signoff/viodeg.sim.stage/spec/stage/tt/stage.txt doc/figures/stage_ramp.png

# bias code search at every corner, written to trim/codes.spice
trim: netlist
	@rm -rf build/trim
	signoff sim $(CONFIG) trim
	$(PYTHON) python/write_codes.py

# HD3 and HD2 against every code at typical
sweep: netlist
	signoff sim $(CONFIG) sweep --corner tt --samples 0
	$(PYTHON) python/plot_sweep.py results/sweep_tt.csv doc/figures/sweep_tt.png

# HD3 against the input common mode at typical
cm-sweep: netlist
	signoff sim $(CONFIG) cm_sweep --corner tt --samples 0

# untrimmed gain at both ends of the temperature range at every corner
corners-extra: netlist
	@mkdir -p results
	signoff sim $(CONFIG) gain --at temp=0,70 | tee results/corners_extra.txt

# hd bench at a tenfold tighter tolerance, for the numerical floor
floor: netlist
	signoff sim $(CONFIG) floor --corner tt --samples 0

clean:
	rm -rf build
