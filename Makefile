# junctionquad central cells

CELLS := QREF QTERM QENC2 QDEC2 QARRAY
PYTHON ?= python3
SIGNOFF ?= signoff
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
export PDK := ihp-sg13g2

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LAYOUT_LIB := quad/layout.py quad/kitlef.py quad/autolayout.py quad/router.py

.PHONY: all netlists layouts lefs extracted tables check test signoff pending update-lef stacks channel eyes clean
.SECONDEXPANSION:

all: netlists layouts lefs extracted tables

netlists: $(NETLISTS)
layouts: $(LAYOUTS)
lefs: $(LEFS)
extracted: $(EXTRACTED)

# Netlist with the kit's xschemrc. xschem quits without a netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/$$*/$$*.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[file normalize cells]' -o $(@D) -N $(@F) $<
	@grep -qi '^\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

build/gds/%.gds: cells/$$*/layout.py $(LAYOUT_LIB)
	@mkdir -p $(@D)
	@rm -f $@
	klayout -zz -r $< -rd out=$@
	@test -s $@ || { echo "$< wrote no $@ (KLayout hides a script's exit status)"; exit 1; }

# QREF, QENC2 and QDEC2 are placed and routed from their own netlists
build/gds/QREF.gds: build/netlist/QREF.spice
build/gds/QENC2.gds: build/netlist/QENC2.spice
build/gds/QDEC2.gds: build/netlist/QDEC2.spice

# QARRAY is the four cells abutted, so it follows their layouts and netlists
build/gds/QARRAY.gds: build/gds/QREF.gds build/gds/QTERM.gds build/gds/QENC2.gds build/gds/QDEC2.gds
build/netlist/QARRAY.spice: cells/QREF/QREF.sym cells/QTERM/QTERM.sym cells/QENC2/QENC2.sym cells/QDEC2/QDEC2.sym \
	cells/QREF/QREF.sch cells/QTERM/QTERM.sch cells/QENC2/QENC2.sch cells/QDEC2/QDEC2.sch

build/lef/%.lef: build/gds/%.gds quad/lefwriter.py
	@mkdir -p $(@D)
	$(PYTHON) -m quad.lefwriter $< $* $@

$(EXTRACTED) &: $(NETLISTS) $(LAYOUTS) signoff/central.toml
	$(SIGNOFF) extract signoff/central.toml $(CELLS)

# Bench tables at every corner, left in spec/table.md and spec/values.csv
tables: $(NETLISTS) $(LAYOUTS) $(LEFS)
	$(SIGNOFF) run signoff/central.toml --only spec

update-lef: $(LEFS)
	cp $(LEFS) lef/

# Headroom of every stack from the last whole sign-off run, for the datasheet
HEADROOM_RUN := build/signoff/central/spec/headroom
stacks:
	@test -d $(HEADROOM_RUN) || { echo "no headroom run in $(HEADROOM_RUN): run make signoff first"; exit 1; }
	$(PYTHON) -m quad.stacks --netlist $(HEADROOM_RUN)/tt/cells.spice --netlist benches/follower.spice \
		--netlist benches/iref_load.spice $(HEADROOM_RUN) > build/stacks.rst
	mv build/stacks.rst doc/stacks.rst

# Board channel of the loop, generated
channel:
	$(PYTHON) -m quad.channel

# Eye diagrams of the loop at 2.5 Gbaud from the last whole sign-off run, for the datasheet
LOOP_RUN := build/signoff/central/spec/loop
eyes:
	@for corner in tt ss; do \
		test -f $(LOOP_RUN)/$$corner/target/eye.txt || { echo "no loop run in $(LOOP_RUN)/$$corner: run make signoff first"; exit 1; }; \
		$(PYTHON) -m quad.eye $(LOOP_RUN)/$$corner/target/eye.txt --rate 2.5 --start 2 --skip 8 \
			--title "Receiving pad at 2.5 Gbaud, $$corner" --output doc/eye_$$corner.svg || exit 1; \
	done

test: $(NETLISTS) $(LAYOUTS) $(LEFS) $(EXTRACTED)
	$(PYTHON) -m pytest tests -q

signoff: $(NETLISTS) $(LAYOUTS) $(LEFS)
	$(SIGNOFF) run signoff/central.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
