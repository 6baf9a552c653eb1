# ---------------------------------------------------------------------------
# Makefile  RX14 receive lane build and checks
# ---------------------------------------------------------------------------

PYTHON  ?= python3
XSCHEM  ?= xschem
CELLS   := $(basename $(notdir $(wildcard xschem/cells/*.sch)))
NETLIST := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CORNER  ?= tt

.PHONY: all netlists model lane model-bench tap_trade behav channel plots offset_plot threshold_plot schematic_plots crossed logic logic_cases test pytest signoff clean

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
# Receiver model library
# ---------------------------------------------------------------------------
# The .ibs and .ami files are copied beside the library, because an IBIS
# file may name its executable only in its own folder or below. The folder
# handed to a board team is model_package, which adds the corner parameter
# files that the library reads from its own folder and the check-ami
# vectors under check/. model_params writes the parameter files from the
# model bench of a sign-off run, and model_golden the vectors from them.

MODEL_LIB     := build/model/librx14_ami.so
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
MODEL_IBIS    := rx14.ibs rx14.ami rx14_hot.ami
MODEL_FILES   := $(MODEL_IBIS) $(MODEL_CORNERS:%=rx14_%.par)
MODEL_PACKAGE := build/model_package/rx14

.PHONY: model_params model_golden model_package

model: $(MODEL_LIB) $(MODEL_IBIS:%=build/model/%)

$(MODEL_LIB): model/rx14_ami.cpp model/rx14_ami.h
	@mkdir -p build/model
	g++ -O2 -fPIC -shared -std=c++17 -Wall -Wextra -o $@ model/rx14_ami.cpp

$(MODEL_IBIS:%=build/model/%): build/model/%: model/%
	@mkdir -p build/model
	cp $< $@

model_params:
	$(PYTHON) tools/model_params.py $(SIGNOFF_RUN)

model_golden: $(MODEL_LIB)
	$(PYTHON) tools/model_golden.py --library $(MODEL_LIB)

model_package: $(MODEL_LIB)
	rm -rf $(MODEL_PACKAGE)
	mkdir -p $(MODEL_PACKAGE)/check
	cp $(MODEL_LIB) $(MODEL_FILES:%=model/%) $(MODEL_PACKAGE)/
	cp model/check/*.txt $(MODEL_PACKAGE)/check/

# ---------------------------------------------------------------------------
# Benches while designing
# ---------------------------------------------------------------------------

# One lane run at the corner named, with the plain clock and wire loads
ONE_RUN := --at wire_scale=1.0 --at clock_duty=0.5 --at clock_skew_ps=0.0

lane: netlists model logic
	signoff sim signoff/lane.toml lane --corner $(CORNER) $(ONE_RUN)

model-bench: netlists model
	signoff sim signoff/lane.toml model --corner $(CORNER)

# Lane and model at tap codes 0 and 24 at tt, out of CI
tap_trade: netlists model logic
	signoff sim sweeps/tap_trade.toml lane_tap0 --corner tt --out build/tap_trade/tap0
	signoff sim sweeps/tap_trade.toml lane_tap24 --corner tt --out build/tap_trade/tap24

channel:
	signoff sim signoff/lane.toml channel --corner $(CORNER)

behav:
	$(PYTHON) benches/lane.py --behavioural build/behav

# ---------------------------------------------------------------------------
# Plots for the datasheet
# ---------------------------------------------------------------------------

plots: netlists model logic
	$(PYTHON) tools/plot_channel.py
	signoff sim signoff/lane.toml lane --corner tt $(ONE_RUN) --out build/signoff/eye
	$(PYTHON) tools/plot_eye.py build/signoff/eye/spec/lane/tt doc/lane_eye_tt.png \
	    "lane bench at tt, schematic, 127 compared bits after 16 settling bits"

# Residual offset histogram from the offset bench of a sign-off run
SIGNOFF_RUN ?= build/signoff/lane

offset_plot:
	$(PYTHON) tools/plot_offset.py $(SIGNOFF_RUN)/spec/offset doc/offset_histogram.png \
	    "offset bench, schematic, 20 seeds, three slicers, tap codes 0, 24, 48 and 63"

# Trip point against threshold code from the model's corner parameter files
threshold_plot:
	$(PYTHON) tools/plot_threshold.py model doc/threshold_trip.png \
	    "error slicer trip point against THR, schematic, from the parameter files in model/"

# Schematic pictures of the CTLE and the gain stage
schematic_plots:
	tools/plot_schematic.sh ctle doc/ctle_schematic.png 1600
	tools/plot_schematic.sh gain_afb doc/gain_afb_schematic.png 3200

# ---------------------------------------------------------------------------
# Crossed corners, out of CI
# ---------------------------------------------------------------------------
# Each block bench runs once at each crossing of crossed/crossed.toml, one
# simulation at a time. A run is LABEL:BENCH or LABEL:BENCH:PARAM=VALUE. A
# failed run is left for the table, which fails the target after writing it.

CROSSINGS    := x1 x2 x3 x4
CROSSED_RUNS := ctle:ctle gain:gain clk_buf:clk_buf cal_step:cal_step \
                dfe_loop:dfe_loop dfe_loop_tap40:dfe_loop_tap:tap_code=40 \
                dfe_loop_tap63:dfe_loop_tap:tap_code=63 sum_tap:sum_tap \
                slicer:slicer thr:thr deser:deser

# The tap loop deck ties its code to fixed sources, so a copy with the six
# bits driven from tap_code is made here and checked for the substitution.
build/crossed/dfe_loop_tap.sp: benches/dfe_loop.sp crossed/tap_code.sp
	@mkdir -p build/crossed
	sed -e 's/^\(Xdfe   INP INN CK0 CK180  \)LO LO LO HI LO HI /\1T0 T1 T2 T3 T4 T5 /' \
	    -e '/^Vlo /r crossed/tap_code.sp' $< > $@
	@grep -q '^Xdfe .* T0 T1 T2 T3 T4 T5 ' $@ && grep -q '^VT5 ' $@ \
	    || { echo "the tap code did not go into $@"; rm -f $@; exit 1; }

crossed: netlists build/crossed/dfe_loop_tap.sp
	@for run in $(CROSSED_RUNS); do \
	  label=$${run%%:*}; rest=$${run#*:}; bench=$${rest%%:*}; at=$${rest#$$bench}; at=$${at#:}; \
	  mkdir -p build/crossed/$$label; \
	  for crossing in $(CROSSINGS); do \
	    echo "crossed: $$label at $$crossing"; \
	    /usr/bin/time -f "%U %S" -o build/crossed/$$label/$$crossing.cpu \
	      signoff sim crossed/crossed.toml $$bench --corner $$crossing -j 1 $${at:+--at $$at} \
	        --out build/crossed/$$label/$$crossing > build/crossed/$$label/$$crossing.out 2>&1 \
	      || echo "crossed: signoff sim failed for $$label at $$crossing"; \
	  done; \
	done
	$(PYTHON) tools/crossed_table.py build/crossed doc/crossed_corners.rst \
	    --runs "$(CROSSED_RUNS)" --crossings "$(CROSSINGS)"

# ---------------------------------------------------------------------------
# Doubled wire loads, out of CI
# ---------------------------------------------------------------------------
# Every bench whose decks carry wire loads runs once at each corner with
# wire_scale 2.0, and the table sets each figure beside the sign-off run in
# WIRE2X_BASE, which WIRE2X_BASE_RUN names for the table (sign-off run of
# commit 65f83a7). The channel deck is left out because it holds the board
# trace and pad models and no wire load, and the logic bench because it
# simulates register-transfer code.
#
# The lane, model, offset and dcoc benches run two simulations at once, so
# they are chained to run one after another, which keeps make -j3 within
# four cores. A run that stops without its figures leaves BENCH/CORNER.failed
# beside its output and no stamp, so the next make wire2x runs it again. A
# missed row alone is no failed run. The table is written in any case and
# fails the target after a failed run.

.PHONY: wire2x

WIRE2X_CORNERS  := tt ss_hot ss_cold ff_cold
WIRE2X_PAIRED   := lane model offset dcoc
WIRE2X_SINGLE   := ctle gain dfe_loop clk_buf deser slicer thr cal_step cal_leak
WIRE2X_BASE     ?= build/signoff/lane
WIRE2X_BASE_RUN ?= sign-off run in $(WIRE2X_BASE)

# The lane bench also reads the bench clock, held here to one plain run, and
# the slicer bench sweeps every one of the 128 trim codes here, where CI
# probes the ends and the carries only.
WIRE2X_AT        := --at wire_scale=2.0
WIRE2X_AT_lane   := --at clock_duty=0.5 --at clock_skew_ps=0.0
WIRE2X_AT_slicer := --at trim_sweep=1

wire2x_stamps = $(foreach bench,$(1),$(foreach corner,$(WIRE2X_CORNERS),build/wire2x/$(bench)/$(corner).done))

WIRE2X_CHAIN  := $(call wire2x_stamps,$(WIRE2X_PAIRED))
WIRE2X_RUNS   := $(WIRE2X_CHAIN) $(call wire2x_stamps,$(WIRE2X_SINGLE))
WIRE2X_INPUTS := $(wildcard xschem/cells/*.sch) $(MODEL_LIB) build/model/rx14.ibs build/model/rx14.ami \
                 build/logic/rx14_logic signoff/lane.toml signoff/lane.limits.toml \
                 $(wildcard benches/*.sp benches/*.py benches/channel/* spice/*.sp model/*.py rx14/*.py)

# Each paired run waits for the one before it
wire2x_chain = $(if $(word 2,$(1)),$(eval $(word 2,$(1)): | $(word 1,$(1)))$(call wire2x_chain,$(wordlist 2,$(words $(1)),$(1))))
$(call wire2x_chain,$(WIRE2X_CHAIN))

# signoff sim also exits 1 on a missed row, which is told apart from a run
# that measured nothing by the rows it prints.
build/wire2x/%.done: $(WIRE2X_INPUTS) | netlists
	@mkdir -p $(@D)
	@rm -f build/wire2x/$*.failed
	@echo "wire2x: $(*D) at $(*F)"
	@{ git rev-parse --short HEAD; \
	   git --no-optional-locks status --porcelain -- benches spice xschem model rx14 rtl signoff; } \
	  > build/wire2x/$*.commit
	@/usr/bin/time -f "%U %S %e" -o build/wire2x/$*.cpu \
	  signoff sim signoff/lane.toml $(*D) --corner $(*F) -j 1 $(WIRE2X_AT) $(WIRE2X_AT_$(*D)) \
	    --out build/wire2x/$* > build/wire2x/$*.out 2>&1; \
	status=$$?; \
	if [ $$status -eq 0 ] || { grep -q '^row .*, missed' build/wire2x/$*.out \
	     && ! grep -q '^row .*, not measured' build/wire2x/$*.out; }; then \
	  touch $@; \
	else \
	  echo "signoff sim exited with $$status" > build/wire2x/$*.failed; \
	  echo "wire2x: $(*D) at $(*F) failed, see build/wire2x/$*.out"; \
	fi

wire2x: $(WIRE2X_RUNS)
	$(PYTHON) tools/wire2x_table.py build/wire2x doc/wire2x.rst \
	    --base $(WIRE2X_BASE) --base-run "$(WIRE2X_BASE_RUN)" \
	    --benches "$(WIRE2X_PAIRED) $(WIRE2X_SINGLE)" --corners "$(WIRE2X_CORNERS)"

# ---------------------------------------------------------------------------
# Logic bench
# ---------------------------------------------------------------------------
# The Verilator testbench links the model's own source, so the logic is
# trained on the same C++ as the IBIS-AMI library. logic_cases runs the
# model bench at each corner and writes the bench's case files from it.

LOGIC_EXE     := build/logic/rx14_logic
LOGIC_SOURCES := $(wildcard rtl/*.sv) benches/logic/rx14_tb.sv
LOGIC_CORNERS := tt ss_hot ss_cold ff_cold

logic: $(LOGIC_EXE)

$(LOGIC_EXE): $(wildcard rtl/*.sv) $(wildcard benches/logic/*) model/rx14_ami.cpp model/rx14_ami.h
	@mkdir -p build/logic
	verilator --cc --exe --build -j 2 -O3 --top-module rx14_tb \
	    -Mdir build/logic/obj -o ../rx14_logic \
	    -CFLAGS "-O2 -std=c++17 -I$(CURDIR)/model" \
	    $(LOGIC_SOURCES) benches/logic/rx14_bench.cpp model/rx14_ami.cpp \
	    > build/logic/build.log 2>&1 || { cat build/logic/build.log; exit 1; }

logic_cases: netlists model
	@for corner in $(LOGIC_CORNERS); do \
	  signoff sim signoff/lane.toml model --corner $$corner --out build/logic_cases/$$corner || exit 1; \
	  $(PYTHON) tools/logic_cases.py --corner $$corner build/logic_cases/$$corner || exit 1; \
	done

# ---------------------------------------------------------------------------
# Logic layout
# ---------------------------------------------------------------------------
# The OpenROAD flow keeps every stage under build/flow, which is never
# committed. The plot needs the klayout module of the flow's own Python.

FLOW_RUN       := build/flow
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: flow flow_plot

flow:
	bash flow/run.sh $(FLOW_RUN)

flow_plot: flow
	$(KLAYOUT_PYTHON) tools/plot_layout.py $(FLOW_RUN) doc/flow_routed.png
	convert doc/flow_routed.png -colors 16 -define png:compression-level=9 doc/flow_routed.png

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

pytest: model
	$(PYTHON) -m pytest -q tests

signoff: netlists model logic
	signoff run signoff/lane.toml

test: netlists logic pytest signoff

clean:
	rm -rf build
