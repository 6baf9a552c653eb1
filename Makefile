# ---------------------------------------------------------------------------
# Makefile  RX14 receive lane build and checks
# ---------------------------------------------------------------------------

PYTHON  ?= python3
XSCHEM  ?= xschem
CELLS   := $(basename $(notdir $(wildcard xschem/cells/*.sch)))
NETLIST := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CORNER  ?= tt

.PHONY: all netlists lane behav channel plots test pytest signoff clean

all: netlists

# ---------------------------------------------------------------------------
# Leaf cells
# ---------------------------------------------------------------------------
# xschem drops netlists when many start in one second, so the cells are
# netlisted one at a time with an undo buffer in memory.

netlists: $(NETLIST)

build/xschem/%.spice: xschem/cells/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

.NOTPARALLEL: netlists

# ---------------------------------------------------------------------------
# Benches while designing
# ---------------------------------------------------------------------------

lane: netlists
	signoff sim signoff/lane.toml lane --corner $(CORNER)

channel:
	signoff sim signoff/lane.toml channel --corner $(CORNER)

behav:
	$(PYTHON) benches/lane.py --behavioural build/behav

# ---------------------------------------------------------------------------
# Plots for the datasheet
# ---------------------------------------------------------------------------

plots: netlists
	$(PYTHON) tools/plot_channel.py
	signoff sim signoff/lane.toml lane --corner tt --out build/signoff/eye
	$(PYTHON) tools/plot_eye.py build/signoff/eye/spec/lane/tt doc/lane_eye_tt.png \
	    "lane bench at tt, schematic, 127 compared bits after 32 settling bits"

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/lane.toml

test: netlists pytest signoff

clean:
	rm -rf build
