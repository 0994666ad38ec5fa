# ------------------------------------------------------------------------------
# Makefile   build, main job and tests of Isstune
# ------------------------------------------------------------------------------
#   make netlist   xschem leaf cells -> build/xschem/*.spice
#   make layout    Magic Tcl scripts in layout/ -> build/layout/*.gds
#   make extracted each drawn block extracted by signoff, fingers merged -> build/merged/*.spice
#   make run       the main job: bench tune at the typical corner
#   make model     the model bench at the typical corner
#   make logic     the band-select bench and reset test at the typical corner
#   make flow      the band-select logic through the stock OpenROAD flow
#   make crossings every bench of signoff/crossings.toml at every crossing (outside CI)
#   make test      pytest, then signoff run on each configuration in signoff/, then the open list
#   make plots     datasheet plots from the last signoff run and the drawn core and array
#                  (matplotlib, and KLayout's Python in PYTHON_EXE; outside CI)
#   make lock      copy the specification's locked files into the project (outside CI)

SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3

.PHONY: all netlist layout extracted crossings run model logic flow test pytest signoff pending plots lock clean
.DELETE_ON_ERROR:
.SECONDARY:

all: netlist

netlist: $(NETLISTS)

# One xschem process a cell; undo_type memory lets several start together.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# One Magic process a block, in build/layout; each script writes NAME.gds there.
layout: $(patsubst %,build/layout/%.gds,$(LAYOUTS))

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout && rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1
	@test -s $@ || { echo "layout $*: no GDS written, see build/layout/$*.log"; rm -f $@; exit 1; }

# Magic's extraction gives every finger a device of its own, which triples a transient's
# time; the whole-macro benches simulate the same netlist with the fingers merged.
extracted: $(patsubst %,build/merged/%.spice,$(LAYOUTS))

build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $* >build/layout/$*.extract.log 2>&1 || { cat build/layout/$*.extract.log; exit 1; }
	@test -s $@ || { echo "extract $*: no netlist written"; exit 1; }

build/merged/%.spice: build/extracted/%.spice isstune/netlist.py
	$(PYTHON) -m isstune.netlist $< $@

# The tune bench takes minutes: its progress is the count of finished points, one file each.
RUN_DIR := build/signoff/isstune.sim.tune/spec/tune/tt
run: netlist extracted
	@signoff sim signoff/isstune.toml tune --corner tt & pid=$$!; \
	while kill -0 $$pid 2>/dev/null; do \
	  sleep 15; done_points=$$(ls $(RUN_DIR)/*.txt 2>/dev/null | wc -l); \
	  echo "tune tt: $$done_points of $$(cat $(RUN_DIR)/points_total 2>/dev/null || echo '?') points"; \
	done; wait $$pid; status=$$?; \
	echo "tune tt: $$(ls $(RUN_DIR)/*.txt 2>/dev/null | wc -l) points done"; exit $$status

model: netlist extracted
	signoff sim signoff/isstune.toml model --corner tt

logic: netlist extracted
	signoff sim signoff/isstune.toml logic --corner tt

flow:
	signoff sim signoff/isstune.toml flow

# One bench at a time: two runs of one bench in one tree share a folder.
CROSSINGS := $(shell sed -n 's/^name *= *"\([a-z_]*\)" *\#*.*/\1/p' signoff/crossings.toml | head -6)
CROSS_BENCHES := core_gm ratio ron capbank_lsb tune
crossings: netlist extracted
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do \
	  echo "== $$bench at $$corner"; \
	  signoff sim signoff/crossings.toml $$bench --corner $$corner >build/crossings/$$bench.$$corner.txt 2>&1; \
	  grep -E "^row |^$$bench " build/crossings/$$bench.$$corner.txt || echo "   no figures: see build/crossings/$$bench.$$corner.txt"; \
	done; done

pytest:
	$(PYTHON) -m pytest -q tests

# The macro's run is the longest and leaves cores idle while its faults run one at a time:
# the other configurations run beside it, and its log is printed when it ends.
MACRO := signoff/isstune.toml
signoff: netlist extracted
	@mkdir -p build/logs; status=0; \
	signoff run $(MACRO) >build/logs/isstune.log 2>&1 & macro=$$!; \
	for c in $(filter-out $(MACRO),$(CONFIGS)); do \
	  echo "== signoff run $$c"; signoff run $$c || status=1; \
	done; \
	wait $$macro || status=1; \
	echo "== signoff run $(MACRO)"; cat build/logs/isstune.log; exit $$status

pending:
	@echo "== Open items (signoff/pending): not yet met or not yet built"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

test: pytest signoff pending

KLAYOUT_PYTHON ?= $(PYTHON_EXE)
RUN_LABEL = signoff run signoff/isstune.toml, commit $$(git rev-parse --short HEAD)
plots: layout
	$(PYTHON) doc/plot_tune.py build/signoff/isstune/spec/tune/tt/tune_points.csv doc/tune_tt.png "$(RUN_LABEL), tt"
	$(PYTHON) doc/plot_datasheet.py build/signoff/isstune/spec doc "$(RUN_LABEL)"
	$(KLAYOUT_PYTHON) doc/plot_layout.py build/layout/core.gds doc/layout_core.png
	$(KLAYOUT_PYTHON) doc/plot_layout.py build/layout/capbank.gds doc/layout_capbank.png

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
